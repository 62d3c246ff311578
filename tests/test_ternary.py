import pytest

from dilinkscan import ternary
from dilinkscan.ternary import PULL_DOWN, PULL_UP


def split_in_32nds(units, weight, share):
    """The split with one share in 32nds for both legs, as dq_logic had it before the mid share went to 64ths."""
    post = (units * weight + 16) // 32
    main = units - post
    main_a = (main * share + 16) // 32
    post_a = (post * share + 16) // 32
    return {"main_a": main_a, "main_b": main - main_a, "post_a": post_a, "post_b": post - post_a}


# leg shares

@pytest.mark.parametrize("share, down, up", [(0, 0, 0), (1, 1, 0), (2, 1, 1), (32, 16, 16), (33, 17, 15),
                                             (31, 16, 14), (63, 32, 30), (64, 32, 32)])
def test_leg_share_known_answers(share, down, up):
    assert ternary.leg_share(share, PULL_DOWN) == down
    assert ternary.leg_share(share, PULL_UP) == up


@pytest.mark.parametrize("share, leg", [(-1, PULL_DOWN), (65, PULL_UP), (32, "pull_up"), (32, None)])
def test_leg_share_out_of_range_or_unknown_leg_fails(share, leg):
    with pytest.raises(ValueError):
        ternary.leg_share(share, leg)


# splits

def test_even_share_gives_the_codes_of_one_share_in_32nds():
    for units in range(47):
        for weight in range(32):
            for share in range(0, 65, 2):
                try:
                    old = split_in_32nds(units, weight, share // 2)
                    for group, count in old.items():
                        if count > ternary.GROUP_UNITS[group]:
                            raise ValueError(group)
                except ValueError:
                    for leg in (PULL_DOWN, PULL_UP):
                        with pytest.raises(ValueError):
                            ternary.split_units(units, leg, weight, share)
                    continue
                for leg in (PULL_DOWN, PULL_UP):
                    assert ternary.split_units(units, leg, weight, share) == old, (units, weight, share, leg)


def test_nrz_and_tt_codes_are_unchanged():
    assert ternary.leg_code(25, PULL_DOWN) == 0x018D
    assert ternary.leg_code(24, PULL_UP) == 0x018C
    assert ternary.leg_code(25, PULL_DOWN, 8, 32) == 0x6D2A
    assert ternary.leg_code(24, PULL_UP, 8, 32) == 0x6D29


def test_odd_share_moves_the_pull_down_up_and_the_pull_up_down():
    # ss: 30 units a leg at weight 8, main 22 and post 8; share 33 is 17/32 down and 15/32 up
    assert ternary.split_units(30, PULL_DOWN, 8, 33) == {"main_a": 12, "main_b": 10, "post_a": 4, "post_b": 4}
    assert ternary.split_units(30, PULL_UP, 8, 33) == {"main_a": 10, "main_b": 12, "post_a": 4, "post_b": 4}
    assert ternary.leg_code(30, PULL_DOWN, 8, 33) == 0b1001000101001100
    assert ternary.leg_code(30, PULL_UP, 8, 33) == 0b1001000110001010
    # ff: 20 units down and 19 up at share 31
    assert ternary.split_units(20, PULL_DOWN, 8, 31) == {"main_a": 8, "main_b": 7, "post_a": 3, "post_b": 2}
    assert ternary.split_units(19, PULL_UP, 8, 31) == {"main_a": 6, "main_b": 8, "post_a": 2, "post_b": 3}


def test_a_leg_that_the_split_cannot_hold_fails_on_its_own_leg():
    # 46 units at weight 8 put 12 on the post tap, whose a group overflows from 20/32: share 39 is
    # 20/32 on the pull-down and 18/32 on the pull-up
    ternary.split_units(46, PULL_UP, 8, 39)
    with pytest.raises(ValueError):
        ternary.split_units(46, PULL_DOWN, 8, 39)
    ternary.split_units(46, PULL_UP, 8, 41)
    with pytest.raises(ValueError):
        ternary.split_units(46, PULL_UP, 8, 40)


@pytest.mark.parametrize("units, leg, weight, share", [(24, PULL_DOWN, 8, 65), (24, PULL_UP, 32, 32),
                                                       (-1, PULL_DOWN, 0, 32), (24, "up", 8, 32)])
def test_split_inputs_out_of_range_fail(units, leg, weight, share):
    with pytest.raises(ValueError):
        ternary.split_units(units, leg, weight, share)
