"""Time-step convergence tests"""
import pytest

from jibeline.bench import converge

TT = "typ_1p20V_25C at 25 C"
SS = "slow_1p08V_125C at 125 C"


def case(energy=1000.0, delay=1200.0, slowest=1300.0, swing=150.0, lost=0):
    return {"energy_fj": energy, "delay_ps": delay, "delay_max_ps": slowest, "swing_mv": swing,
            "lost_bits": lost, "lost_edges": 0}


def figures(**changes):
    return {"prbs": case(**changes), "idle0": {"delay_ps": 1250.0, "lost_bits": 0},
            "idle1": {"delay_ps": 1250.0, "lost_bits": 0}}


def test_steps_halve():
    print("five levels from 100 ps")
    assert converge.steps(100, 4) == [100, 50, 25, 12.5, 6.25]
    for first, halvings in ((0, 4), (100, 0)):
        with pytest.raises(converge.ConvergeError):
            converge.steps(first, halvings)


@pytest.mark.parametrize("change, held", [
    ({"swing": 151.99}, True), ({"swing": 152.01}, False), ({"swing": 147.99}, False),
    ({"delay": 1200 * 1.0099}, True), ({"delay": 1200 * 1.0101}, False),
    ({"slowest": 1300 * 1.0101}, False), ({"energy": 1000 * 0.9899}, False), ({"energy": 1000 * 0.9901}, True),
    ({"lost": 1}, False),
])
def test_moves_just_inside_and_past_each_limit(change, held):
    print(f"a halving that changes {change}: within tolerance {held}")
    found = converge.moves(figures(**change), figures())
    assert all(move <= limit for _, move, limit, _ in found) == held


def test_converged_step_is_the_coarsest_that_holds():
    print("100 to 50 ps moves the swing by 5 mV, every later halving by less than 2 mV: 50 ps")
    levels = {100: {TT: figures(swing=155.0)}, 50: {TT: figures(swing=150.5)}, 25: {TT: figures(swing=150.0)},
              12.5: {TT: figures(swing=150.0)}}
    step, report = converge.converged_step(levels)
    assert step == 50
    assert len(report) == 3 * len(converge.moves(figures(), figures()))


def test_a_later_move_undoes_an_early_hold():
    print("a halving that holds above one that does not is not converged")
    levels = {100: {TT: figures(swing=150.0)}, 50: {TT: figures(swing=150.0)}, 25: {TT: figures(swing=155.0)},
              12.5: {TT: figures(swing=155.5)}}
    assert converge.converged_step(levels)[0] == 25


@pytest.mark.parametrize("moving", [TT, SS])
def test_either_condition_can_hold_the_step_back(moving):
    print(f"the moving condition is {moving}; the other holds from 100 ps")
    still = SS if moving == TT else TT
    levels = {step: {still: figures(), moving: figures(delay=1200 + (30 if step == 100 else 0))}
              for step in (100, 50, 25)}
    assert converge.converged_step(levels)[0] == 50


def test_no_convergence_fails():
    print("the last halving still moves the delay by 2%")
    levels = {100: {TT: figures(delay=1300)}, 50: {TT: figures(delay=1250)}, 25: {TT: figures(delay=1225)}}
    with pytest.raises(converge.ConvergeError, match="50 ps to 25 ps"):
        converge.converged_step(levels)


def test_missing_or_garbled_figures_fail():
    print("a figure or case measured at one step only, one step alone, or a zero delay fails")
    short = figures()
    del short["prbs"]["swing_mv"]
    with pytest.raises(converge.ConvergeError, match="swing_mv was measured at only one"):
        converge.moves(figures(), short)
    fewer = figures()
    del fewer["idle1"]
    with pytest.raises(converge.ConvergeError, match="idle1 case ran at only one"):
        converge.moves(figures(), fewer)
    with pytest.raises(converge.ConvergeError, match="one step alone"):
        converge.converged_step({100: {TT: figures()}})
    with pytest.raises(converge.ConvergeError, match="different conditions"):
        converge.converged_step({100: {TT: figures()}, 50: {SS: figures()}})
    with pytest.raises(converge.ConvergeError, match="no share"):
        converge.moves(figures(delay=0.0), figures(delay=0.0))
    with pytest.raises(converge.ConvergeError, match="no figure to judge"):
        converge.moves({"prbs": {"lost_bits": 0}}, {"prbs": {"lost_bits": 0}})
