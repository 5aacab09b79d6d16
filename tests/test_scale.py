import pytest

from wrachop import decks, logic, scale


def test_v_u_of_the_design():
    # 2 x 9.16 kOhm + 2.3 kOhm of source over seven 82.45 kOhm strips gives 8.93 mV
    assert scale.v_u(82.45e3, 2.3e3) == pytest.approx(0.25 * (2 * 82.45e3 / 9 + 2.3e3) / (7 * 82.45e3), rel=1e-12)
    assert scale.v_u(82.45e3, 2.3e3) == pytest.approx(8.93e-3, rel=2e-3)


def test_v_u_holds_the_ratio_at_its_design_value():
    # a strip 10% high moves v_u only through the source resistance
    low, high = scale.v_u(82.45e3, 2.3e3), scale.v_u(90.7e3, 2.3e3)
    assert high < low
    assert high == pytest.approx(0.25 * (2 * 90.7e3 / 9 + 2.3e3) / (7 * 90.7e3), rel=1e-12)


def test_launch_edges():
    # record 0 is launched at the falling edge after reset, T before the first rising edge it is read at
    assert decks.launch(0) == pytest.approx(decks.RESET_CLOCKS * decks.CLOCK)
    assert decks.launch(1) - decks.launch(0) == pytest.approx(decks.CLOCK)
    assert decks.rising(decks.RESET_CLOCKS) - decks.launch(0) == pytest.approx(decks.CLOCK / 2)


def test_spin_starts_one_lead_in_after_reset():
    assert decks.LEAD == logic.LEAD == 32
    assert decks.spin_start() == pytest.approx((decks.RESET_CLOCKS + 32) * decks.CLOCK)
    # reset is released between the falling edge of record 0 and the rising edge that reads it
    assert decks.launch(0) < decks.RELEASE < decks.rising(decks.RESET_CLOCKS)
