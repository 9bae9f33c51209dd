# ----------------------------------------------------------------------------
# derivation.py : K_TC of the kit from its model cards
# ----------------------------------------------------------------------------

import ast
import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .calibration import KELVIN, T0_K, _invert, _solve


class KitError(RuntimeError):
    """A kit file or model parameter is missing or cannot be read."""


# ----------------------------------------------------------------------------
# Constants
# ----------------------------------------------------------------------------

# BSIM4 constants as ngspice codes them
BOLTZMANN_Q   = 8.617087e-5
EPS0          = 8.85418e-12
EPS_SI        = 1.03594e-10
CHARGE        = 1.60219e-19
MAX_EXP       = 5.834617425e14
MIN_EXP       = 1.713908431e-15
EXP_THRESHOLD = 34.0

# Switches that signoff's deck header sets, the kit's nominal point
SWITCHES = {"mc_mm_switch": 0.0, "mc_pr_switch": 0.0, "corner_factor": 1.0,
            "process_mc_factor": 1.0, "mismatch_factor": 1.0}

# Parameter files in the include order of the header, then the models
KIT_FILES = ("parameters_fet_tt.spice", "parameters_res_nom.spice", "models_global.spice",
             "models_fet.spice", "models_resistors.spice")

PAIR_LENGTH_UM = 8.0
PAIR_WIDTH_UM  = 16.0
PAIR_RATIO     = 2
R0_SEGMENTS    = 10
R0_WIDTH_UM    = 0.35
R0_LENGTH_UM   = 210.0
TRIM_C         = (-20.0, 30.0)
STEP_C         = 5.0


# ----------------------------------------------------------------------------
# Kit text
# ----------------------------------------------------------------------------

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_SCALED = re.compile(r"(?<![\w.])(\d+\.?\d*|\.\d+)(e[-+]?\d+)?([a-z]*)")
_ASSIGN = re.compile(r"(?<![\w.])(\w+)\s*=(?!=)")
_SUFFIX = {"t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

# Statistical draws are read at their mean. Every one of them is multiplied by
# a switch that the nominal point holds at zero.
_FUNCTIONS = {"max": max, "min": min, "abs": abs, "floor": math.floor, "sqrt": math.sqrt,
              "exp": math.exp, "log": math.log, "gauss": lambda mean, *spread: mean,
              "agauss": lambda mean, *spread: mean}


def _read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise KitError(f"cannot read kit file {path}: {error.strerror}") from None


def _number(text, source):
    if not re.fullmatch(_NUMBER, text.strip()):
        raise KitError(f"{source}: {text!r} is not a plain number")
    return float(text)


def _statements(text):
    """Statements as lists of their physical lines, '+' continuations joined."""
    statements = []
    for raw in text.splitlines():
        line = re.sub(r"\s[;$].*$", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and statements:
            statements[-1].append(line[1:])
        else:
            statements.append([line])
    return statements


def _assignments(piece):
    """name = value pairs of one physical line, a value running to the next name."""
    found = []
    for match in _ASSIGN.finditer(piece):
        before = piece[:match.start()]
        if before.count("{") + before.count("(") == before.count("}") + before.count(")"):
            found.append(match)
    pairs = {}
    for index, match in enumerate(found):
        end = found[index + 1].start() if index + 1 < len(found) else len(piece)
        pairs[match.group(1).lower()] = piece[match.end():end].strip()
    return pairs


class _Scope:
    """Parameters resolved on demand, each from its expression text."""

    def __init__(self, definitions, parent=None):
        self.definitions = definitions
        self.parent = parent
        self.values = {}
        self.pending = set()

    def get(self, name):
        if name in self.values:
            return self.values[name]
        if name not in self.definitions:
            if self.parent is None:
                raise KitError(f"parameter {name} is not defined in the kit")
            return self.parent.get(name)
        if name in self.pending:
            raise KitError(f"parameter {name} is defined in terms of itself")
        self.pending.add(name)
        text, source = self.definitions[name]
        try:
            value = self.evaluate(text, source)
        finally:
            self.pending.discard(name)
        self.values[name] = value
        return value

    def evaluate(self, text, source):
        def scaled(match):
            suffix = match.group(3)
            factor = 1e6 if suffix.startswith("meg") else _SUFFIX.get(suffix[:1], 1.0)
            return repr(float(match.group(1) + (match.group(2) or "")) * factor)

        expression = _SCALED.sub(scaled, text.lower().replace("{", "(").replace("}", ")"))
        try:
            tree = ast.parse(expression, mode="eval")
        except SyntaxError:
            raise KitError(f"{source}: cannot read expression {text!r}") from None
        return self._node(tree.body, text, source)

    def _node(self, node, text, source):
        operators = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b,
                     ast.Mult: lambda a, b: a * b, ast.Div: lambda a, b: a / b,
                     ast.Pow: lambda a, b: a ** b}
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            return self.get(node.id)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.UAdd, ast.USub)):
            value = self._node(node.operand, text, source)
            return -value if isinstance(node.op, ast.USub) else value
        if isinstance(node, ast.BinOp) and type(node.op) in operators:
            return operators[type(node.op)](self._node(node.left, text, source),
                                            self._node(node.right, text, source))
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name)
                and node.func.id in _FUNCTIONS and not node.keywords):
            return float(_FUNCTIONS[node.func.id](*(self._node(argument, text, source)
                                                    for argument in node.args)))
        raise KitError(f"{source}: cannot evaluate {text!r}")


def _parameter_pieces(statement):
    return [re.sub(r"^\.param\b", "", statement[0], flags=re.I)] + statement[1:]


def _top_level_parameters(folder):
    """Scope of every .param outside a subcircuit, later definitions winning."""
    definitions = {name: (repr(value), "signoff header") for name, value in SWITCHES.items()}
    for name in KIT_FILES:
        path = folder / name
        inside = 0
        for statement in _statements(_read(path)):
            keyword = statement[0].split()[0].lower()
            if keyword == ".subckt":
                inside += 1
            elif keyword == ".ends":
                inside -= 1
            elif keyword == ".param" and inside == 0:
                for piece in _parameter_pieces(statement):
                    for key, value in _assignments(piece).items():
                        definitions[key] = (value, str(path))
    return _Scope(definitions)


def _subcircuit(text, name, path):
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\s+{name}\b", text, re.M | re.S | re.I)
    if match is None:
        raise KitError(f"{path}: no {name} subcircuit")
    return _statements(match.group(0))


def _model_cards(statements, kind):
    """Model cards of a subcircuit as (name, {parameter: expression text})."""
    cards = []
    for statement in statements:
        words = statement[0].split()
        if words[0].lower() == ".model" and len(words) >= 3 and words[2].lower() == kind:
            values = {}
            for piece in [" ".join(words[3:])] + statement[1:]:
                values.update(_assignments(piece))
            cards.append((words[1], values))
    return cards


# ----------------------------------------------------------------------------
# res_high_po
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class ResistorCard:
    """Series pieces of one res_high_po, each as (ohms at tnom, tc1, tc2, tnom in C)."""

    pieces: tuple
    segments: int

    def resistance(self, temperature_k):
        total = 0.0
        for ohms, tc1, tc2, tnom_c in self.pieces:
            delta = temperature_k - KELVIN - tnom_c
            total += ohms * (1.0 + tc1 * delta + tc2 * delta * delta)
        return self.segments * total


def _resistor(folder, scope, width_um, length_um, segments):
    path = folder / "models_resistors.spice"
    statements = _subcircuit(_read(path), "sky130_fd_pr__res_high_po", path)
    source = f"{path} res_high_po"

    # instance values over the subcircuit defaults, then its own .params
    definitions = {}
    for piece in statements[0]:
        definitions.update({key: (value, source) for key, value in _assignments(piece).items()})
    definitions.update({"w": (repr(width_um), "design"), "l": (repr(length_um), "design")})
    for statement in statements[1:]:
        if statement[0].split()[0].lower() == ".param":
            for piece in _parameter_pieces(statement):
                definitions.update({key: (value, source) for key, value in _assignments(piece).items()})
    local = _Scope(definitions, scope)

    models = {name.lower(): values for name, values in _model_cards(statements, "r")}
    pieces = []
    for statement in statements:
        words = statement[0].split()
        if not words[0].lower().startswith("r") or len(words) < 4:
            continue
        model = models.get(words[3].lower())
        if model is None:
            raise KitError(f"{source}: resistor {words[0]} has no model {words[3]}")
        unknown = set(model) - {"rsh", "tc1", "tc2", "tnom"}
        if unknown:
            raise KitError(f"{source}: model {words[3]} uses {', '.join(sorted(unknown))}, not read here")
        size = {}
        for piece in [" ".join(words[4:])] + statement[1:]:
            size.update(_assignments(piece))
        ohms = (local.evaluate(model["rsh"], source) * local.evaluate(size["l"], source)
                / local.evaluate(size["w"], source))
        tc1 = local.evaluate(model["tc1"], source) if "tc1" in model else 0.0
        tc2 = local.evaluate(model["tc2"], source) if "tc2" in model else 0.0
        tnom_c = local.evaluate(model["tnom"], source) if "tnom" in model else 27.0
        pieces.append((ohms, tc1, tc2, tnom_c))
    if not pieces:
        raise KitError(f"{source}: no resistor elements")
    return ResistorCard(pieces=tuple(pieces), segments=segments)


# ----------------------------------------------------------------------------
# nfet_01v8
# ----------------------------------------------------------------------------

# Model-level parameters, which BSIM4 does not bin
_UNBINNED = {"binunit", "tnom", "toxe", "toxm", "toxp", "dtox", "epsrox", "lint", "wint", "ll", "lln",
             "lw", "lwn", "lwl", "wl", "wln", "ww", "wwn", "wwl", "xl", "xw", "voffl", "mobmod",
             "tempmod", "lmin", "lmax", "wmin", "wmax", "level", "version"}

# Parameters whose absence means zero to BSIM4
_ZERO = {"xl", "xw", "ll", "lw", "lwl", "wl", "ww", "wwl", "voffl", "minv", "cit", "phin", "kt1l",
         "tvoff", "ud1", "up", "dwg", "dwb", "b0", "b1", "dtox", "pdiblb", "k3b"}


class FetCard:
    """One nfet_01v8 bin at one drawn size, with BSIM4's size terms applied."""

    def __init__(self, name, values, length_m, width_m, scope=None, source="card"):
        self.name, self.source = name, source
        self.values = {key.lower(): value for key, value in values.items()}
        self.scope = scope if scope is not None else _Scope({})
        self.cache, self.raw = {}, {}

        for key, expected in (("mobmod", 0.0), ("tempmod", 0.0), ("version", 4.5)):
            if key in self.values and self.model(key) != expected:
                raise KitError(f"{source}: {key} = {self.model(key):g}, the current model reads only {expected:g}")

        new_length = length_m + self.model("xl")
        new_width = width_m + self.model("xw")

        def offset(prefix):
            scale_l = new_length ** self.model(f"{prefix}ln", 1.0)
            scale_w = new_width ** self.model(f"{prefix}wn", 1.0)
            return (self.model(f"{prefix}int") + self.model(f"{prefix}l") / scale_l
                    + self.model(f"{prefix}w") / scale_w + self.model(f"{prefix}wl") / (scale_l * scale_w))

        self.leff = new_length - 2.0 * offset("l")
        self.weff = new_width - 2.0 * offset("w")
        if self.leff <= 0.0 or self.weff <= 0.0:
            raise KitError(f"{source}: effective size of {length_m} m by {width_m} m is not positive")
        unit = 1e-6 if self.model("binunit", 1.0) == 1.0 else 1.0
        self.inverse_l, self.inverse_w = unit / self.leff, unit / self.weff

    def _raw(self, key, default):
        if key in self.raw:
            return self.raw[key]
        if key in self.values:
            value = self.values[key]
            if not isinstance(value, float):
                value = self.scope.evaluate(str(value), f"{self.source} {key}")
            self.raw[key] = value
            return value
        if default is not None:
            return default
        if key in _ZERO:
            return 0.0
        raise KitError(f"{self.source}: no {key}")

    def model(self, key, default=None):
        return self._raw(key, default)

    def __getitem__(self, key):
        if key not in self.cache:
            value = self._raw(key, None)
            if key not in _UNBINNED:
                value += (self._raw(f"l{key}", 0.0) * self.inverse_l + self._raw(f"w{key}", 0.0) * self.inverse_w
                          + self._raw(f"p{key}", 0.0) * self.inverse_l * self.inverse_w)
            self.cache[key] = value
        return self.cache[key]


def _nfet_bin(folder, scope, length_um, width_um):
    path = folder / "models_fet.spice"
    statements = _subcircuit(_read(path), "sky130_fd_pr__nfet_01v8", path)
    cards = _model_cards(statements, "nmos")
    if not cards:
        raise KitError(f"{path}: no nfet_01v8 bins")

    # ngspice-45 takes the first card in file order whose closed ranges hold the
    # size, so L = 8 um on the 4-8/8-20 um edge reads the 8-20 um bin (shown by
    # `show ... : model` on the pair).
    length, width = length_um * 1e-6, width_um * 1e-6
    for name, values in cards:
        source = f"{path} {name}"
        limits = [_number(values.get(key, "x"), f"{source} {key}") for key in ("lmin", "lmax", "wmin", "wmax")]
        if (limits[0] - 1e-15 <= length <= limits[1] + 1e-15
                and limits[2] - 1e-15 <= width <= limits[3] + 1e-15):
            return FetCard(name, values, length, width, scope, source)
    raise KitError(f"{path}: no nfet_01v8 bin holds L = {length_um} um, W = {width_um} um")


# ----------------------------------------------------------------------------
# Kit cards
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class KitCoefficients:
    tc1: float
    tc2: float
    tnom_c: float
    kt2: float
    voff: float
    bin_name: str
    body_factor: float
    resistor: ResistorCard = field(repr=False, compare=False)
    fet: FetCard = field(repr=False, compare=False)
    ratio: int = PAIR_RATIO

    @property
    def k_t2_prime(self):
        return -self.kt2 / (T0_K * (1.0 + self.body_factor))

    @property
    def first_order(self):
        """TC1 + K'T2, the first-order K_TC of the reference design."""
        return self.tc1 + self.k_t2_prime


def kit_coefficients(pdk_root=None, length_um=PAIR_LENGTH_UM, width_um=PAIR_WIDTH_UM,
                     r0_width_um=R0_WIDTH_UM, r0_length_um=R0_LENGTH_UM, r0_segments=R0_SEGMENTS):
    """Cards of R0's res_high_po and of the pair's nfet_01v8 bin, with size terms."""
    root = Path(pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT", "/opt/pdk"))
    folder = root / "sky130A" / "libs.tech" / "combined" / "continuous"
    scope = _top_level_parameters(folder)
    resistor = _resistor(folder, scope, r0_width_um, r0_length_um, r0_segments)
    fet = _nfet_bin(folder, scope, length_um, width_um)

    # the body piece is the one with a temperature coefficient
    body = max(resistor.pieces, key=lambda piece: abs(piece[1]))
    return KitCoefficients(tc1=body[1], tc2=body[2], tnom_c=body[3], kt2=fet["kt2"],
                           voff=fet["voff"] + fet.model("voffl") / fet.leff, bin_name=fet.name,
                           body_factor=body_factor(fet, T0_K), resistor=resistor, fet=fet)


# ----------------------------------------------------------------------------
# BSIM4 drain current, weak to moderate inversion
# ----------------------------------------------------------------------------

def _theta(argument):
    if argument >= EXP_THRESHOLD:
        return 1.0 / (MAX_EXP - 2.0)
    growth = math.exp(argument)
    return growth / ((growth - 1.0) ** 2 + 2.0 * growth * MIN_EXP)


def vgsteff(vgst, n, vtm, voff, cox_over_cdep, mstar=0.5):
    """Effective gate drive of BSIM4 across weak and moderate inversion.

    Deep in weak inversion it tends to (vtm / cox_over_cdep) exp((vgst - voff)
    / (n vtm)). Its first-order departure from that limit is -(u/2) (1 + 1/A)
    in the logarithm, with u = exp(mstar vgst / (n vtm)) and A = n
    cox_over_cdep exp(voff / (n vtm)). A negative voff makes 1/A grow as the
    part cools, which bends V(R0)/T upwards at the cold end.
    """
    drive = n * vtm
    argument = mstar * vgst / drive
    if argument > EXP_THRESHOLD:
        numerator = mstar * vgst
    elif argument < -EXP_THRESHOLD:
        numerator = drive * math.log1p(MIN_EXP)
    else:
        numerator = drive * math.log1p(math.exp(argument))
    argument = (voff - (1.0 - mstar) * vgst) / drive
    argument = min(max(argument, -EXP_THRESHOLD), EXP_THRESHOLD)
    return numerator / (mstar + n * cox_over_cdep * math.exp(argument))


def _constants(card):
    if "_constants" in card.cache:
        return card.cache["_constants"]
    tnom = card.model("tnom") + KELVIN
    toxe = card.model("toxe")
    toxp = card.model("toxp", toxe - card.model("dtox"))
    epsrox = card.model("epsrox")
    vtm0 = BOLTZMANN_Q * tnom
    gap = 1.16 - 7.02e-4 * tnom * tnom / (tnom + 1108.0)
    intrinsic = 1.45e10 * (tnom / 300.15) ** 1.5 * math.exp(21.5565981 - gap / (2.0 * vtm0))
    ndep = card["ndep"]
    phi = vtm0 * math.log(ndep / intrinsic) + card["phin"] + 0.4
    k1, k2 = card["k1"], card["k2"]
    vbsc = -30.0
    if k2 < 0.0:
        half = 0.5 * k1 / k2
        vbsc = min(max(0.9 * (phi - half * half), -30.0), -3.0)
    vbsc = min(vbsc, card["vbm"])
    xdep0 = math.sqrt(2.0 * EPS_SI / (CHARGE * ndep * 1e6)) * math.sqrt(phi)
    values = {
        "tnom": tnom, "toxe": toxe, "toxp": toxp, "vtm0": vtm0, "phi": phi, "sqrt_phi": math.sqrt(phi),
        "coxe": epsrox * EPS0 / toxe, "coxp": epsrox * EPS0 / toxp,
        "cdep0": math.sqrt(CHARGE * EPS_SI * ndep * 1e6 / 2.0 / phi), "xdep0": xdep0,
        "k1ox": k1 * toxe / card.model("toxm", toxe), "k2ox": k2 * toxe / card.model("toxm", toxe),
        "vbsc": vbsc, "vbi": vtm0 * math.log(card["nsd"] * ndep / (intrinsic * intrinsic)),
        "factor1": math.sqrt(EPS_SI / (epsrox * EPS0) * toxe),
        "litl": math.sqrt(3.0 * card["xj"] * toxe),
        "mstar": 0.5 + math.atan(card["minv"]) / math.pi,
    }
    depth = math.sqrt(EPS_SI / (epsrox * EPS0) * toxe * xdep0)
    values["theta0vb0"] = _theta(card["dsub"] * card.leff / depth)
    values["theta_rout"] = card["pdiblc1"] * _theta(card["drout"] * card.leff / depth) + card["pdiblc2"]
    vfb = card["vfb"] if "vfb" in card.values else card["vth0"] - phi - k1 * values["sqrt_phi"]
    values["vtfbphi2"] = max(4.0 * (card["vth0"] - vfb - phi), 0.0)
    card.cache["_constants"] = values
    return values


def _bulk(card, vbs, temperature_k, vds):
    """Vbseff, Phis, Xdep, Vth and n of one bias point."""
    c = _constants(card)
    offset = vbs - c["vbsc"] - 0.001
    root = math.sqrt(offset * offset - 0.004 * c["vbsc"])
    vbseff = c["vbsc"] + 0.5 * (offset + root) if offset >= 0.0 else c["vbsc"] * (1.0 - 0.002 / (root - offset))
    limit = 0.95 * c["phi"]
    offset = limit - vbseff - 0.001
    vbseff = limit - 0.5 * (offset + math.sqrt(offset * offset + 0.004 * limit))

    phis = c["phi"] - vbseff
    sqrt_phis = math.sqrt(phis)
    xdep = c["xdep0"] * sqrt_phis / c["sqrt_phi"]

    def dvt2_factor(coefficient):
        product = coefficient * vbseff
        return 1.0 + product if product >= -0.5 else (1.0 + 3.0 * product) / (3.0 + 8.0 * product)

    lt1 = c["factor1"] * math.sqrt(xdep) * dvt2_factor(card["dvt2"])
    ltw = c["factor1"] * math.sqrt(xdep) * dvt2_factor(card["dvt2w"])
    theta0 = _theta(card["dvt1"] * card.leff / lt1)
    v0 = c["vbi"] - c["phi"]
    short_channel = card["dvt0"] * theta0 * v0
    narrow_channel = card["dvt0w"] * _theta(card["dvt1w"] * card.weff * card.leff / ltw) * v0
    narrow = c["toxe"] * c["phi"] / (card.weff + card["w0"])

    dibl = card["eta0"] + card["etab"] * vbseff
    if dibl < 1e-4:
        dibl = (2e-4 - dibl) / (3.0 - 2e4 * dibl)
    drain = vds if vds is not None else 0.0

    ratio = temperature_k / c["tnom"] - 1.0
    lpe_vb = math.sqrt(1.0 + card["lpeb"] / card.leff)
    vth = (card["vth0"] + (c["k1ox"] * sqrt_phis - card["k1"] * c["sqrt_phi"]) * lpe_vb - c["k2ox"] * vbseff
           - short_channel - narrow_channel + (card["k3"] + card["k3b"] * vbseff) * narrow
           + c["k1ox"] * (math.sqrt(1.0 + card["lpe0"] / card.leff) - 1.0) * c["sqrt_phi"]
           + (card["kt1"] + card["kt1l"] / card.leff + card["kt2"] * vbseff) * ratio
           - dibl * c["theta0vb0"] * drain)

    slope = (card["nfactor"] * EPS_SI / xdep
             + (card["cdsc"] + card["cdscb"] * vbseff + card["cdscd"] * drain) * theta0 + card["cit"]) / c["coxe"]
    n = 1.0 + slope if slope >= -0.5 else (1.0 + 3.0 * slope) / (3.0 + 8.0 * slope)
    return vbseff, sqrt_phis, xdep, vth, n, lpe_vb, narrow


def body_factor(card, temperature_k):
    """-dVth/dVbs at zero body bias, the gamma' that M1's source sees."""
    step = 1e-4
    return (_bulk(card, -step, temperature_k, None)[3] - _bulk(card, step, temperature_k, None)[3]) / (2.0 * step)


def drain_current(card, vgs, vbs, temperature_k, vds=None):
    """BSIM4.5 DC drain current of one nfet, weak to moderate inversion.

    With vds None the drain effects (Vdseff smoothing, DIBL and CLM) are left
    out, as for a drain held far in saturation. Internal Rds, poly depletion,
    gate and junction currents are left out too, since at nanoamps they move
    the current by less than 1e-4.
    """
    c = _constants(card)
    vbseff, sqrt_phis, xdep, vth, n, lpe_vb, narrow = _bulk(card, vbs, temperature_k, vds)
    vtm = BOLTZMANN_Q * temperature_k
    ratio = temperature_k / c["tnom"] - 1.0
    voff = card["voff"] * (1.0 + card["tvoff"] * (temperature_k - c["tnom"])) + card.model("voffl") / card.leff
    drive = vgsteff(vgs - vth, n, vtm, voff, c["coxe"] / c["cdep0"], c["mstar"])

    # bulk charge factor
    bulk = 0.5 * c["k1ox"] * lpe_vb / sqrt_phis + c["k2ox"] - card["k3b"] * narrow
    depth = math.sqrt(card["xj"] * xdep)
    share = card.leff / (card.leff + 2.0 * depth)
    abulk = 1.0 + bulk * (card["a0"] * share + card["b0"] / (card.weff + card["b1"]))
    abulk -= bulk * card["ags"] * card["a0"] * share ** 3 * drive
    if abulk < 0.1:
        abulk = (0.2 - abulk) / (3.0 - 20.0 * abulk)
    keta = card["keta"] * vbseff
    abulk *= 1.0 / (1.0 + keta) if keta >= -0.9 else (17.0 + 20.0 * keta) / (0.8 + keta)

    # mobility
    field_term = (drive + 2.0 * vth) / c["toxe"]
    ua = card["ua"] + card["ua1"] * ratio
    ub = card["ub"] + card["ub1"] * ratio
    uc = card["uc"] + card["uc1"] * ratio
    ud = card["ud"] + card["ud1"] * ratio
    degradation = field_term * (ua + uc * vbseff + ub * field_term) + ud / field_term ** 2 * vth * vth
    denominator = 1.0 + degradation if degradation >= -0.8 else (0.6 + degradation) / (7.0 + 10.0 * degradation)
    u0 = card["u0"] / 1e4 if card["u0"] > 1.0 else card["u0"]
    u0 *= 1.0 - card["up"] * math.exp(-card.leff / card["lp"])
    mobility = u0 * (temperature_k / c["tnom"]) ** card["ute"] / denominator

    # saturation voltage
    vsat = card["vsat"] - card["at"] * ratio
    esat = 2.0 * vsat / mobility
    esat_l = esat * card.leff
    a1, a2 = card["a1"], card["a2"]
    if a1 == 0.0:
        lam = a2
    elif a1 > 0.0:
        lead = 1.0 - a2 - a1 * drive - 0.0001
        lam = a2 + (1.0 - a2) - 0.5 * (lead + math.sqrt(lead * lead + 0.0004 * (1.0 - a2)))
    else:
        lead = a2 + a1 * drive - 0.0001
        lam = 0.5 * (lead + math.sqrt(lead * lead + 0.0004 * a2))
    vgst2vtm = drive + 2.0 * vtm
    if lam == 1.0:
        vdsat = esat_l * vgst2vtm / (abulk * esat_l + vgst2vtm)
    else:
        quadratic = 2.0 * abulk * (1.0 / lam - 1.0)
        linear = vgst2vtm * (2.0 / lam - 1.0) + abulk * esat_l
        vdsat = (linear - math.sqrt(linear * linear - 2.0 * quadratic * vgst2vtm * esat_l)) / quadratic

    if vds is None:
        vdseff = vdsat
    else:
        delta = card["delta"]
        gap = vdsat - vds - delta
        root = math.sqrt(gap * gap + 4.0 * delta * vdsat)
        vdseff = vdsat - 0.5 * (gap + root) if gap >= 0.0 else vdsat * (1.0 - 2.0 * delta / (root - gap))
        vdseff = min(vdseff, vds)

    # charge centroid of capmod 2, which BSIM4.5 applies to the DC current too
    centroid = 1.9e-9 / (1.0 + ((drive + c["vtfbphi2"]) / (2e8 * c["toxp"])) ** 0.7)
    coxeff = EPS_SI * c["coxp"] / (EPS_SI + c["coxp"] * centroid)
    width = card.weff - 2.0 * (card["dwg"] * drive + card["dwb"] * (sqrt_phis - c["sqrt_phi"]))
    beta = mobility * coxeff * width / card.leff
    current = beta * drive * (1.0 - 0.5 * vdseff * abulk / vgst2vtm) / (1.0 + vdseff / esat_l)

    if vds is not None:
        excess = vds - vdseff
        vadibl = (vgst2vtm - vgst2vtm * abulk * vdsat / (vgst2vtm + abulk * vdsat)) / c["theta_rout"]
        body = card["pdiblb"] * vbseff
        vadibl *= 1.0 / (1.0 + body) if body >= -0.9 else (17.0 + 20.0 * body) / (0.8 + body)
        current *= 1.0 + excess / vadibl
        if card["pclm"] > MIN_EXP and excess > 1e-10:
            clm = (card.leff + vdsat / esat) / (card["pclm"] * c["litl"])
            vasat = (esat_l + vdsat) / (2.0 / lam - 1.0)
            current *= 1.0 + math.log((vasat + clm * excess) / vasat) / clm
    return current * vdseff


# ----------------------------------------------------------------------------
# Converter core
# ----------------------------------------------------------------------------

def _root(function, low, high, tolerance, what):
    """Root between low and high by the Illinois form of false position."""
    f_low, f_high = function(low), function(high)
    if (f_low > 0.0) == (f_high > 0.0):
        raise KitError(f"no {what} between {low:g} and {high:g}")
    side = 0
    for _ in range(300):
        point = (low * f_high - high * f_low) / (f_high - f_low)
        value = function(point)
        if value == 0.0 or high - low < tolerance:
            return point
        if (value > 0.0) == (f_high > 0.0):
            high, f_high = point, value
            if side == -1:
                f_low *= 0.5
            side = -1
        else:
            low, f_low = point, value
            if side == 1:
                f_high *= 0.5
            side = 1
    raise KitError(f"{what} did not converge")


def resistance(kit, temperature_k):
    """R0 in ohms."""
    return kit.resistor.resistance(temperature_k)


def pair_voltage(kit, temperature_k, drains=None):
    """V(R0) of the pair: M2 one unit at the gate, M1 ratio units over R0.

    The mirror is taken as exact. drains, the drain voltages of M2 and M1 over
    ground, is for comparison with a simulation only. Without it the drains are
    taken far in saturation.
    """
    card = kit.fet
    r0 = resistance(kit, temperature_k)
    drain_m2, drain_m1 = drains if drains is not None else (None, None)

    def gate(current):
        return _root(lambda vg: math.log(drain_current(card, vg, 0.0, temperature_k, drain_m2) / current),
                     -1.0, 2.5, 1e-12, "gate voltage")

    def mismatch(vr0):
        current = vr0 / r0
        vg = gate(current)
        vds = None if drain_m1 is None else drain_m1 - vr0
        return math.log(kit.ratio * drain_current(card, vg - vr0, -vr0, temperature_k, vds) / current)

    return _root(mismatch, 1e-5, 0.1, 1e-13, "V(R0)")


def relative_vr0_over_t(temperature_k, kit):
    """(V(R0)/T) / (V(R0)/T at T0)."""
    reference = pair_voltage(kit, T0_K) / T0_K
    return np.array([pair_voltage(kit, t) / t / reference for t in np.atleast_1d(temperature_k)])


def relative_resistance(temperature_k, kit):
    """R0(T) / R0(T0)."""
    reference = resistance(kit, T0_K)
    return np.array([resistance(kit, t) / reference for t in np.atleast_1d(temperature_k)])


def relative_current(temperature_k, kit):
    """I0(T) / I0(T0), the count curve that the trim sees.

    This is I0 = V1 / R0(T) of A 0.0014 mm2 150 nW CMOS Temperature Sensor with
    Nonlinearity Characterization and Calibration for the -60 to +40 C
    Measurement Range, Section 3 (Equations 7 to 12), with V1 solved from the
    pair's BSIM4 currents rather than cut to first order. Besides the kt2 term
    of that section it carries the voff-weighted moderate-inversion term of
    vgsteff(), which bends V(R0)/T upwards at the cold end.
    """
    temperature_k = np.atleast_1d(np.asarray(temperature_k, dtype=float))
    vr0_over_t = relative_vr0_over_t(temperature_k, kit)
    return (temperature_k / T0_K) * vr0_over_t / relative_resistance(temperature_k, kit)


# ----------------------------------------------------------------------------
# K_TC derivation
# ----------------------------------------------------------------------------

def _residuals(temperatures_c, counts, count_cold, count_hot, k_tc, trim_c=TRIM_C):
    k, b = _solve(count_cold, count_hot, trim_c[0], trim_c[1], k_tc)
    return _invert(k, b, k_tc, np.asarray(counts, dtype=float)) - np.asarray(temperatures_c, dtype=float)


def _minimax_k_tc(worst):
    """K_TC between 1e-5 and 3e-3 /K with the least worst residual."""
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


def predicted_errors(kit, k_tc, temperatures_c, t_cold_c=TRIM_C[0], t_hot_c=TRIM_C[1]):
    """Residual after the two-point trim of the predicted count curve."""
    temperatures_c = np.asarray(temperatures_c, dtype=float)
    counts = relative_current(temperatures_c + KELVIN, kit)
    cold, hot = relative_current(np.array([t_cold_c, t_hot_c]) + KELVIN, kit)
    return _residuals(temperatures_c, counts, cold, hot, k_tc, (t_cold_c, t_hot_c))


def derive_k_tc(pdk_root=None, t_min_c=-40.0, t_max_c=40.0, length_um=PAIR_LENGTH_UM,
                width_um=PAIR_WIDTH_UM):
    """Single K_TC with the least worst predicted residual over t_min_c..t_max_c."""
    if not t_min_c < t_max_c:
        raise ValueError(f"t_min_c {t_min_c} must lie below t_max_c {t_max_c}")
    kit = kit_coefficients(pdk_root, length_um, width_um)
    temperatures = t_min_c + STEP_C * np.arange(math.floor((t_max_c - t_min_c) / STEP_C + 1e-9) + 1)
    counts = relative_current(temperatures + KELVIN, kit)
    cold, hot = relative_current(np.array(TRIM_C) + KELVIN, kit)
    return _minimax_k_tc(lambda k_tc: float(np.max(np.abs(
        _residuals(temperatures, counts, cold, hot, k_tc)))))


def trim_residuals(counts_by_temperature, k_tc, t_cold_c=TRIM_C[0], t_hot_c=TRIM_C[1]):
    """Temperatures and their residuals in C after the two-point trim of the counts."""
    points = dict(counts_by_temperature)
    for needed in (t_cold_c, t_hot_c):
        if needed not in points:
            raise ValueError(f"no count at the trim point {needed} C")
    temperatures = np.array(sorted(points), dtype=float)
    counts = np.array([points[t] for t in temperatures], dtype=float)
    if not np.all(np.isfinite(counts)):
        raise ValueError("counts must be finite")
    return temperatures, _residuals(temperatures, counts, points[t_cold_c], points[t_hot_c], k_tc,
                                    (t_cold_c, t_hot_c))


def fit_k_tc(counts_by_temperature, t_cold_c=TRIM_C[0], t_hot_c=TRIM_C[1]):
    """K_TC fitted to counts, with the least worst residual, for information only.

    The product's K_TC is derive_k_tc(). A fit to the counts that a row judges
    must never replace it.
    """
    trim_residuals(counts_by_temperature, 1e-4, t_cold_c, t_hot_c)
    return _minimax_k_tc(lambda k_tc: float(np.max(np.abs(
        trim_residuals(counts_by_temperature, k_tc, t_cold_c, t_hot_c)[1]))))
