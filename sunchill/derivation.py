# ----------------------------------------------------------------------------
# derivation.py : K_TC of the kit from its model cards
# ----------------------------------------------------------------------------

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .calibration import KELVIN, T0_K, _invert, _solve

GAMMA = 0.3


class KitError(RuntimeError):
    """A kit file or model parameter is missing or cannot be read."""


# ----------------------------------------------------------------------------
# Kit cards
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class KitCoefficients:
    tc1: float
    tc2: float
    tnom_c: float
    kt2: float
    bin_name: str

    @property
    def k_t2_prime(self):
        return -self.kt2 / (T0_K * (1.0 + GAMMA))

    @property
    def first_order(self):
        return self.tc1 + self.k_t2_prime


_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def _read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise KitError(f"cannot read kit file {path}: {error.strerror}") from None


def _number(text, source):
    if not re.fullmatch(_NUMBER, text):
        raise KitError(f"{source}: {text!r} is not a plain number")
    return float(text)


def _card_value(card, name, source):
    match = re.search(rf"(?<![\w.]){name}\s*=\s*(\{{[^}}]*\}}|\S+)", card)
    if match is None:
        raise KitError(f"{source}: no {name}")
    return match.group(1)


def _code(text):
    return re.sub(r"^(?:\*.*|\s*)\n", "", text, flags=re.M)


def _parameters(texts):
    values = {}
    for source, text in texts:
        for name, value in re.findall(rf"^\.param\s+(\w+)\s*=\s*({_NUMBER})\s*$", text, re.M):
            values[name] = (float(value), source)
    return values


def _resolve(value, parameters, source):
    braced = re.fullmatch(r"\{\s*(\w+)\s*\}", value)
    if braced is None:
        return _number(value, source)
    if braced.group(1) not in parameters:
        raise KitError(f"{source}: parameter {braced.group(1)} is not defined in the kit")
    return parameters[braced.group(1)][0]


def _resistor(folder):
    path = folder / "models_resistors.spice"
    text = _read(path)
    block = re.search(r"^\.subckt\s+sky130_fd_pr__res_high_po\s.*?^\.ends\s+sky130_fd_pr__res_high_po\b",
                      text, re.M | re.S)
    if block is None:
        raise KitError(f"{path}: no res_high_po subcircuit")
    body = _code(block.group(0))
    card = re.search(r"^\.model\s+rbody_model\s+r\b(.*?)(?=^[^+])", body, re.M | re.S)
    if card is None:
        raise KitError(f"{path}: no rbody_model in res_high_po")

    # Both files are read in the lib's include order, and a later definition
    # of a parameter replaces an earlier one.
    parameters = _parameters([(str(folder / "parameters_res_nom.spice"),
                               _read(folder / "parameters_res_nom.spice")),
                              (str(path), text)])
    source = f"{path} rbody_model"
    tc1 = _resolve(_card_value(card.group(1), "tc1", source), parameters, source)
    tc2 = _resolve(_card_value(card.group(1), "tc2", source), parameters, source)
    tnom = _number(_card_value(card.group(1), "tnom", source), source)
    return tc1, tc2, tnom


def _nfet_bin(folder, length_um, width_um):
    path = folder / "models_fet.spice"
    text = _read(path)
    block = re.search(r"^\.subckt\s+sky130_fd_pr__nfet_01v8\s.*?^\.ends\s+sky130_fd_pr__nfet_01v8\b",
                      text, re.M | re.S)
    if block is None:
        raise KitError(f"{path}: no nfet_01v8 subcircuit")
    body = _code(block.group(0))
    cards = re.split(r"^\.model\s+(nshort_model\.\d+)\s+nmos\b", body, flags=re.M)[1:]
    if not cards:
        raise KitError(f"{path}: no nfet_01v8 bins")

    # ngspice-45 takes the last card whose closed ranges hold the size, so a
    # size on a bin edge falls in the bin below it (L = 4 um reads the 2-4 um bin).
    length, width = length_um * 1e-6, width_um * 1e-6
    chosen = None
    for name, card in zip(cards[0::2], cards[1::2]):
        source = f"{path} {name}"
        limits = [_number(_card_value(card, key, source), source)
                  for key in ("lmin", "lmax", "wmin", "wmax")]
        if limits[0] <= length <= limits[1] and limits[2] <= width <= limits[3]:
            chosen = (name, card, source)
    if chosen is None:
        raise KitError(f"{path}: no nfet_01v8 bin holds L = {length_um} um, W = {width_um} um")

    name, card, source = chosen
    return name, _number(_card_value(card, "kt2", source), source)


def kit_coefficients(pdk_root=None, length_um=4.0, width_um=8.0):
    """Body TC of res_high_po and kt2 of the pair's nfet_01v8 bin.

    The bin's kt2 is taken alone, without its lkt2, wkt2 and pkt2 size terms.
    """
    root = Path(pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT", "/opt/pdk"))
    folder = root / "sky130A" / "libs.tech" / "combined" / "continuous"
    tc1, tc2, tnom = _resistor(folder)
    bin_name, kt2 = _nfet_bin(folder, length_um, width_um)
    return KitCoefficients(tc1=tc1, tc2=tc2, tnom_c=tnom, kt2=kt2, bin_name=bin_name)


# ----------------------------------------------------------------------------
# K_TC derivation
# ----------------------------------------------------------------------------

def relative_current(temperature_k, kit):
    """I0(T) / I0(T0) = (T/T0) / (R(T)/R(T0)) / (1 + K'T2 (T - T0)).

    This is the current of A 0.0014 mm2 150 nW CMOS Temperature Sensor with
    Nonlinearity Characterization and Calibration for the -60 to +40 C
    Measurement Range, Section 3, before its denominator is cut to first order.
    K'T2 carries the 1 + gamma' of the body effect on the pair's source.
    """
    tnom_k = kit.tnom_c + KELVIN

    def resistance(t):
        return 1.0 + kit.tc1 * (t - tnom_k) + kit.tc2 * (t - tnom_k) ** 2

    ratio = resistance(temperature_k) / resistance(T0_K)
    return (temperature_k / T0_K) / ratio / (1.0 + kit.k_t2_prime * (temperature_k - T0_K))


def predicted_errors(kit, k_tc, temperatures_c, t_cold_c=-20.0, t_hot_c=30.0):
    """Residual after the two-point trim of the predicted count curve."""
    temperatures_c = np.asarray(temperatures_c, dtype=float)
    counts = relative_current(temperatures_c + KELVIN, kit)
    cold = relative_current(t_cold_c + KELVIN, kit)
    hot = relative_current(t_hot_c + KELVIN, kit)
    k, b = _solve(cold, hot, t_cold_c, t_hot_c, k_tc)
    return _invert(k, b, k_tc, counts) - temperatures_c


def derive_k_tc(pdk_root=None, t_min_c=-40.0, t_max_c=40.0, length_um=4.0, width_um=8.0):
    """Single K_TC with the least worst residual over t_min_c..t_max_c."""
    if not t_min_c < t_max_c:
        raise ValueError(f"t_min_c {t_min_c} must lie below t_max_c {t_max_c}")
    kit = kit_coefficients(pdk_root, length_um, width_um)
    temperatures = t_min_c + 10.0 * np.arange(math.floor((t_max_c - t_min_c) / 10.0 + 1e-9) + 1)

    def worst(k_tc):
        return float(np.max(np.abs(predicted_errors(kit, k_tc, temperatures))))

    # Coarse grid
    step = 1e-5
    grid = step * np.arange(1, 301)
    best = grid[int(np.argmin([worst(value) for value in grid]))]

    # Golden-section refinement
    low, high = best - step, best + step
    ratio = (math.sqrt(5.0) - 1.0) / 2.0
    inner_low, inner_high = high - ratio * (high - low), low + ratio * (high - low)
    worst_low, worst_high = worst(inner_low), worst(inner_high)
    for _ in range(80):
        if worst_low <= worst_high:
            high, inner_high, worst_high = inner_high, inner_low, worst_low
            inner_low = high - ratio * (high - low)
            worst_low = worst(inner_low)
        else:
            low, inner_low, worst_low = inner_low, inner_high, worst_high
            inner_high = low + ratio * (high - low)
            worst_high = worst(inner_high)
    return 0.5 * (low + high)
