# ----------------------------------------------------------------------------
# test_derivation.py : tests of the kit's K_TC derivation
# ----------------------------------------------------------------------------

import pytest

from sunchill.calibration import K_TC
from sunchill.derivation import KitError, derive_k_tc, kit_coefficients, predicted_errors


# ----------------------------------------------------------------------------
# K_TC from the kit
# ----------------------------------------------------------------------------

def test_kit_cards_are_read():
    kit = kit_coefficients()
    assert (kit.tc1, kit.tc2, kit.tnom_c) == (0.514e-3, 0.122e-5, 30.0)
    assert (kit.bin_name, kit.kt2) == ("nshort_model.3", -0.046434757)


def test_derive_k_tc_reproduces_module_constant():
    derived = derive_k_tc()
    assert derived == pytest.approx(K_TC, rel=1e-6)
    assert 9.0e-4 <= derived <= 1.1e-3


def test_derive_k_tc_without_kit_raises(tmp_path):
    kit = tmp_path / "nokit"
    kit.mkdir()
    with pytest.raises(KitError, match="nokit"):
        derive_k_tc(pdk_root=kit)


def test_minimax_beats_first_order_at_minus_40():
    kit = kit_coefficients()
    first = predicted_errors(kit, kit.first_order, [-40.0])[0]
    best = predicted_errors(kit, K_TC, [-40.0])[0]
    assert abs(best) < 0.1
    assert abs(first) > 0.3
