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


def test_row_finger_limits():
    assert template.finger_width(4000, 8, template.NMOS_FINGER_MAX) == 500
    assert template.finger_width(8000, 8, template.PMOS_FINGER_MAX) == 1000
    for width, fingers, maximum in [(4080, 8, template.NMOS_FINGER_MAX), (8080, 8, template.PMOS_FINGER_MAX)]:
        try:
            template.finger_width(width, fingers, maximum)
        except ValueError as error:
            print(f"refused {width}/{fingers}: {error}")
        else:
            raise AssertionError(f"{width}/{fingers} passed a row limit of {maximum} nm")
