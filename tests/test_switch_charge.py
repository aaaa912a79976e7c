"""Hand estimates of the top-plate switch charge against the settle bench"""

import pytest

from mbale import switch_charge as sc

VDD_TT = 1.8
OVERDRIVE_TT = VDD_TT - 0.4 - sc.THRESHOLD_TT

# Figures of the settle bench at tt and ff_hot on the extracted dac1 with VCMI ideal (DAC1 datasheet, Settling): the
# drawn cell from `signoff sim signoff/dac1.toml settle`, which reads within 0.0003 fC of them with --at rcmi=1m, its
# copies from doc/figures/settle_variants.py on those run folders, and the drawing of edb79d9, whose MDUMP took PH2
# itself on its gate
STEP_DRAWN_TT = -0.0789
STEP_DUMMY_HELD_TT = 2.1444
STEP_EDB79D9_TT = 2.2832
EXCURSION_FF_HOT = 0.7156
EXCURSION_NO_WIRE_FF_HOT = 0.3964
VX_VTOP_WIRE = 0.96768e-15          # Cw of VX to vtop in the extracted netlist
VTOP_MIN_FF_HOT = 0.018454


def test_channel_charge_by_hand():
    # 3.9 eps0 / 4.148 nm is 8.325 fF/um2, over 2.5 um by 0.15 um less 19.76 nm
    assert sc.channel_fc(2.5, 0.15, 1.0) == pytest.approx(8.3247 * 2.5 * 0.130242, rel=1e-4)


def test_overlap_charge_by_hand():
    assert sc.overlap_fc(2.5, 1.8) == pytest.approx(0.2449068 * 2.5 * 1.8, rel=1e-6)


def test_mdump_step_against_the_bench():
    # With its dummy's gate held low, the step is MDUMP's own: 0.83 fC of channel and 1.10 fC of overlap
    hand = sc.switch_step_fc(2.5, 0.15, OVERDRIVE_TT, VDD_TT)
    assert hand == pytest.approx(1.93, abs=0.01)
    assert hand == pytest.approx(STEP_DUMMY_HELD_TT, rel=0.25)
    assert hand == pytest.approx(STEP_EDB79D9_TT, rel=0.25)


def test_dummy_charge_against_the_bench():
    # The dummy takes back what the drawn cell's step lacks against MDUMP's own
    hand = sc.dummy_step_fc(1.4, 0.15, OVERDRIVE_TT, VDD_TT)
    assert hand == pytest.approx(STEP_DUMMY_HELD_TT - STEP_DRAWN_TT, rel=0.25)


def test_drawn_step_has_the_hand_sign_and_is_small():
    hand = sc.switch_step_fc(2.5, 0.15, OVERDRIVE_TT, VDD_TT) - sc.dummy_step_fc(1.4, 0.15, OVERDRIVE_TT, VDD_TT)
    assert hand < 0 and STEP_DRAWN_TT < 0
    assert abs(hand) < 0.15 * sc.switch_step_fc(2.5, 0.15, OVERDRIVE_TT, VDD_TT)


def test_wire_share_of_the_ph1_excursion():
    hand = sc.coupled_fc(VX_VTOP_WIRE, 0.4 - VTOP_MIN_FF_HOT)
    assert hand == pytest.approx(0.369, abs=0.001)
    assert hand == pytest.approx(EXCURSION_FF_HOT - EXCURSION_NO_WIRE_FF_HOT, rel=0.25)


@pytest.mark.parametrize("width, length, overdrive", [(0, 0.15, 0.6), (-1, 0.15, 0.6), (2.5, 0.15, 0),
                                                      (2.5, 0.0197, 0.6), (True, 0.15, 0.6), ("2.5", 0.15, 0.6),
                                                      (None, 0.15, 0.6), (float("nan"), 0.15, 0.6)])
def test_garbled_sizes_are_refused(width, length, overdrive):
    with pytest.raises(sc.ChargeError):
        sc.channel_fc(width, length, overdrive)


@pytest.mark.parametrize("farads, dip", [(0, 0.4), (1e-15, -0.1), (1e-15, False)])
def test_garbled_coupling_is_refused(farads, dip):
    with pytest.raises(sc.ChargeError):
        sc.coupled_fc(farads, dip)
