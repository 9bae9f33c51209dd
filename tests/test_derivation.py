# ----------------------------------------------------------------------------
# test_derivation.py : tests of the kit's K_TC derivation
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from sunchill.calibration import K_TC, KELVIN, T0_K, hyperbolic
from sunchill.derivation import (BOLTZMANN_Q, EPS0, EPS_SI, FetCard, KitCoefficients, KitError, ResistorCard,
                                 derive_k_tc, fit_k_tc, kit_coefficients, pair_voltage, predicted_errors, vgsteff)

SPECIFIED_C = np.arange(-40.0, 45.0, 5.0)


# ----------------------------------------------------------------------------
# Kit cards
# ----------------------------------------------------------------------------

def test_kit_cards_are_read():
    kit = kit_coefficients()
    assert (kit.tc1, kit.tc2, kit.tnom_c) == (0.514e-3, 0.122e-5, 30.0)
    assert (kit.bin_name, kit.kt2) == ("nshort_model.1", -0.045313337)

    leff = 8e-6 - 2 * 1.1932e-8
    assert kit.fet.leff == pytest.approx(leff, rel=1e-12)
    assert kit.voff == pytest.approx(-0.1052686 + 5.8197729e-9 / leff, rel=1e-12)

    # ten segments of body (325 ohm/sq) and two heads, at the body's tnom
    width = 0.35 - 0.001 - 0.0672 * (0.69 - 0.35)
    segment = 325.0 * (210.0 + 0.247) / width + 345.8312 / (width + 0.1558)
    assert kit.resistor.resistance(30.0 + KELVIN) == pytest.approx(10 * segment, rel=1e-12)


def test_bin_edge_and_size_terms():
    kit = kit_coefficients(length_um=4.0, width_um=8.0)
    leff = 4e-6 - 2 * 1.1932e-8
    assert kit.bin_name == "nshort_model.2"
    assert kit.kt2 == pytest.approx(-0.04419860739172 - 8.891234958867991e-9 / leff, rel=1e-12)


def test_missing_kit_raises(tmp_path):
    kit = tmp_path / "nokit"
    kit.mkdir()
    with pytest.raises(KitError, match="nokit"):
        derive_k_tc(pdk_root=kit)


# ----------------------------------------------------------------------------
# K_TC from the kit
# ----------------------------------------------------------------------------

def test_derive_k_tc_reproduces_module_constant():
    derived = derive_k_tc()
    assert derived == pytest.approx(K_TC, rel=1e-6)
    assert 5e-4 < derived < 7e-4


def test_folded_tc2_value_misses_the_predicted_curve():
    kit = kit_coefficients()
    assert np.max(np.abs(predicted_errors(kit, K_TC, SPECIFIED_C))) < 0.1
    assert np.max(np.abs(predicted_errors(kit, 9.492388e-4, SPECIFIED_C))) > 0.4


# ----------------------------------------------------------------------------
# Moderate-inversion term, known answers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("voff", [-0.1, 0.0, 0.05])
def test_vgsteff_first_order_term(voff):
    n, vtm, cox_over_cdep = 1.5, 0.025, 6.0
    for vgst in (-0.6, -0.3):
        limit = vtm / cox_over_cdep * math.exp((vgst - voff) / (n * vtm))
        u = math.exp(0.5 * vgst / (n * vtm))
        a = n * cox_over_cdep * math.exp(voff / (n * vtm))
        expected = -0.5 * u * (1.0 + 1.0 / a)
        assert math.log(vgsteff(vgst, n, vtm, voff, cox_over_cdep) / limit) == pytest.approx(expected, rel=0.03)


def synthetic_kit(r0_ohms, voff=-0.1, temperature_c=27.0):
    """A pair with no body effect, n = 1, and flat mobility."""
    values = dict(binunit=2.0, tnom=temperature_c, toxe=4e-9, toxm=4e-9, epsrox=3.9, lint=0.0, wint=0.0,
                  lln=1.0, lwn=1.0, wln=1.0, wwn=1.0, vth0=0.5, k1=0.0, k2=0.0, k3=0.0, w0=0.0, lpe0=0.0,
                  lpeb=0.0, ndep=1.7e17, nsd=1e20, dvt0=0.0, dvt1=0.53, dvt2=0.0, dvt0w=0.0, dvt1w=0.0,
                  dvt2w=0.0, eta0=0.0, etab=0.0, dsub=0.56, kt1=0.0, kt2=0.0, nfactor=0.0, cdsc=0.0,
                  cdscb=0.0, cdscd=0.0, voff=voff, u0=0.03, ute=0.0, ua=0.0, ub=0.0, uc=0.0, ud=0.0, ua1=0.0,
                  ub1=0.0, uc1=0.0, lp=1e-8, vsat=1e12, at=0.0, a0=1.0, ags=0.0, keta=0.0, xj=1.5e-7,
                  a1=0.0, a2=1.0, delta=0.01, pdiblc1=0.0, pdiblc2=0.0, drout=0.56, pclm=1.0, vbm=-3.0)
    card = FetCard("synthetic", values, 8e-6, 16e-6)
    resistor = ResistorCard(pieces=((r0_ohms, 0.0, 0.0, temperature_c),), segments=1)
    return KitCoefficients(tc1=0.0, tc2=0.0, tnom_c=temperature_c, kt2=0.0, voff=voff, bin_name="synthetic",
                           body_factor=0.0, resistor=resistor, fet=card)


def test_weak_inversion_pair_gives_vt_ln2():
    temperature = 300.0
    kit = synthetic_kit(1e13, temperature_c=temperature - KELVIN)
    vt = BOLTZMANN_Q * temperature
    assert pair_voltage(kit, temperature) == pytest.approx(vt * math.log(2.0), rel=1e-3)


@pytest.mark.parametrize("voff", [-0.1, 0.0])
def test_moderate_inversion_raises_vr0(voff):
    temperature = 300.0
    vt = BOLTZMANN_Q * temperature
    kit = synthetic_kit(1e9, voff=voff, temperature_c=temperature - KELVIN)
    vr0 = pair_voltage(kit, temperature)

    # Deep in weak inversion I = beta vt vgsteff, which gives u of the single
    # unit M2 from its current.
    gap = 1.16 - 7.02e-4 * temperature ** 2 / (temperature + 1108.0)
    intrinsic = 1.45e10 * (temperature / 300.15) ** 1.5 * math.exp(21.5565981 - gap / (2.0 * vt))
    phi = vt * math.log(1.7e17 / intrinsic) + 0.4
    cdep0 = math.sqrt(1.60219e-19 * EPS_SI * 1.7e23 / 2.0 / phi)
    coxe = 3.9 * EPS0 / 4e-9
    coxeff = EPS_SI * coxe / (EPS_SI + coxe * 1.9e-9)
    beta = 0.03 * coxeff * 16e-6 / 8e-6
    u_squared = (vr0 / 1e9) * (coxe / cdep0) * math.exp(voff / vt) / (beta * vt * vt)
    a = coxe / cdep0 * math.exp(voff / vt)
    expected = vt * 0.5 * math.sqrt(u_squared) * (1.0 - 1.0 / math.sqrt(2.0)) * (1.0 + 1.0 / a)

    excess = vr0 - vt * math.log(2.0)
    assert excess > 0.0
    assert excess == pytest.approx(expected, rel=0.05)


# ----------------------------------------------------------------------------
# Fit to counts, for information
# ----------------------------------------------------------------------------

def test_fit_k_tc_recovers_a_known_value():
    counts = {t: 20000.0 + 1e5 * hyperbolic(t + KELVIN, 6.0e-4) / T0_K for t in SPECIFIED_C}
    assert fit_k_tc(counts) == pytest.approx(6.0e-4, rel=1e-4)


def test_fit_k_tc_needs_the_trim_points():
    counts = {t: 20000.0 + 100.0 * t for t in (-40.0, 0.0, 40.0)}
    with pytest.raises(ValueError, match="trim point"):
        fit_k_tc(counts)
