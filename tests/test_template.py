from jibeline import template


def test_numbers_on_site_grid():
    print("check template numbers against the site")
    assert template.SITE_WIDTH == 480 and template.SITE_HEIGHT == 3780
    assert template.PIN_GRID_OFFSET == template.SITE_WIDTH // 2
    assert template.PIN_GRID_PITCH == template.SITE_WIDTH
    assert template.BIAS_CENTRE * 2 == template.SITE_HEIGHT
    assert template.RAIL_WIDTH == 440


def test_finger_rule():
    assert template.finger_width(4000, 8) == 500
    assert template.finger_width(8000, 8) == 1000
    for width, fingers in [(2900, 10), (4000, 3), (2955, 1)]:
        try:
            template.finger_width(width, fingers)
        except ValueError as error:
            print(f"refused {width}/{fingers}: {error}")
        else:
            raise AssertionError(f"{width}/{fingers} passed the finger rule")


def test_finger_rule_at_limit():
    assert template.finger_width(300, 1) == 300
    try:
        template.finger_width(290, 1)
    except ValueError:
        pass
    else:
        raise AssertionError("a 290 nm finger passed")
