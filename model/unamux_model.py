#!/usr/bin/env python3
# ============================================================================
# unamux_model.py     offset, gain error, leakage and noise model
# ============================================================================
"""Model of the UNAMUX channel, fitted from block simulations at one corner.

Run as the sign-off's command bench: it simulates its blocks through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST in $SIGNOFF_DIR and prints figures as
'name = number'.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools.measure import MeasureError, gain_figures, read_wrdata  # noqa: E402

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# ----------------------------------------------------------------------------
# Operating conditions of the figures
# ----------------------------------------------------------------------------

LEVELS        = [0.25, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9]
CENTRE        = 0.6
SOURCE_OHM    = 20e3
OFF_CHANNELS  = 7
BITS          = 7
MID_CODE      = 64
CLOCK_S       = 1e-6
PHASE_B_S     = CLOCK_S
CAL_S         = 21 * CLOCK_S
LIMIT_V       = 1e-3
DRAWS         = 1000
SEED          = 20261225
COLD, HOT     = -20.0, 105.0
NOISE_BAND    = (10.0, 100e3)
STEP_V        = 0.2e-3
PHASE_B_LOAD  = 2.2e-12


class ModelError(RuntimeError):
    """A simulation output or netlist that cannot give a trustworthy parameter."""


# ----------------------------------------------------------------------------
# Kit mismatch
# ----------------------------------------------------------------------------

@dataclass
class Mismatch:
    """Pelgrom coefficients of one device flavour, as the kit's mismatch section gives them."""
    delvto: float
    factuo: float
    dw: float
    dl: float

    def sigmas(self, width, length):
        """Sigma of the threshold (V) and of the current factor (relative) of one device."""
        area = width * length * 1e12
        if area <= 0:
            raise ModelError(f"device of {width} by {length} m has no area")
        sigma_vt = self.delvto / math.sqrt(area)
        sigma_beta = math.sqrt((self.factuo / math.sqrt(area)) ** 2
                               + (self.dw / width) ** 2 + (self.dl / length) ** 2)
        return sigma_vt, sigma_beta


def read_mismatch(path, flavour):
    """The four coefficients of sg13g2_lv_<flavour> from the kit's mismatch parameters."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    text = path.read_text()
    values = {}
    for key in ("delvto", "factuo", "dw", "dl"):
        found = re.search(rf"^\s*\.param\s+sg13g2_lv_{flavour}_{key}_mm\s*=\s*(\S+)", text, re.M)
        if not found:
            raise ModelError(f"{path}: no {key} mismatch for lv {flavour}")
        values[key] = float(found.group(1))
    return Mismatch(**values)


# ----------------------------------------------------------------------------
# Offset referred through gmb
# ----------------------------------------------------------------------------

@dataclass
class Device:
    """One MOS of the extracted OTA with its role and operating point."""
    name: str
    role: str
    side: str
    width: float
    length: float
    flavour: str
    op: dict = field(default_factory=dict)


def fold_terms(devices):
    """Per fold node: pair gmb, conductance at the node and cascode transconductance."""
    terms = {}
    for fold, pair_side in (("foldp", "inn"), ("foldn", "inp")):
        pair = [d for d in devices if d.role == "pair" and d.side == pair_side]
        sinks = [d for d in devices if d.role == "sink" and d.side == fold]
        cascodes = [d for d in devices if d.role == "cascode" and d.side == fold]
        if not (pair and sinks and cascodes):
            raise ModelError(f"{fold}: pair, sink or cascode missing")
        gmb = sum(d.op["gmb"] for d in pair)
        node = sum(d.op["gds"] for d in sinks + pair)
        cascode = sum(d.op["gm"] + d.op["gmb"] + d.op["gds"] for d in cascodes)
        terms[fold] = {"gmb": gmb, "node": node, "cascode": cascode,
                       "pass": cascode / (cascode + node)}
    return terms


def referral(devices, mirror_ohm):
    """Input offset (V) for each amp of a device's own current error, in the order given.

    The OTA's OUT rises with extra current into foldp, so extra pair current on
    the inn side and extra mirror diode current raise the offset.
    """
    terms = fold_terms(devices)
    mirror_gm = {side: sum(d.op["gm"] for d in devices if d.role == "mirror" and d.side == side)
                 for side in ("mirror", "first")}
    coefficients = []
    for device in devices:
        if device.role == "pair":
            fold = "foldp" if device.side == "inn" else "foldn"
            sign = 1.0 if fold == "foldp" else -1.0
            coefficients.append(sign / terms[fold]["gmb"])
        elif device.role == "sink":
            sign = -1.0 if device.side == "foldp" else 1.0
            coefficients.append(sign / terms[device.side]["gmb"])
        elif device.role == "cascode":
            fold = terms[device.side]
            sign = -1.0 if device.side == "foldp" else 1.0
            coefficients.append(sign * fold["node"] / fold["cascode"] / fold["gmb"])
        elif device.role == "mirror":
            fold = terms["foldn"]
            degeneration = 1.0 + mirror_gm[device.side] * mirror_ohm[device.side]
            sign = 1.0 if device.side == "mirror" else -1.0
            coefficients.append(sign / (degeneration * fold["pass"] * fold["gmb"]))
        else:
            raise ModelError(f"{device.name}: role {device.role} has no referral")
    return np.array(coefficients)


def current_errors(devices, delta_vt, delta_beta):
    """Each device's own current error, -gm dVT + I dbeta, for draws along the first axis."""
    gm = np.array([d.op["gm"] for d in devices])
    ids = np.array([abs(d.op["ids"]) for d in devices])
    return -gm * delta_vt + ids * delta_beta


def pretrim_sigma(devices, mismatch, mirror_ohm):
    """Sigma of the offset before trim, every matched device of the first stage summed."""
    coefficients = referral(devices, mirror_ohm)
    variance = 0.0
    for device, coefficient in zip(devices, coefficients):
        sigma_vt, sigma_beta = mismatch[device.flavour].sigmas(device.width, device.length)
        variance += coefficient ** 2 * ((device.op["gm"] * sigma_vt) ** 2
                                        + (abs(device.op["ids"]) * sigma_beta) ** 2)
    return math.sqrt(variance)


# ----------------------------------------------------------------------------
# Trim DAC and the search
# ----------------------------------------------------------------------------

@dataclass
class Dac:
    """Bit currents and the half-LSB cell at one temperature, with the pair gmb of each fold."""
    bits: np.ndarray
    half: float
    unit_gm: float
    unit_ids: float
    gmb_foldp: float
    gmb_foldn: float

    def lsb(self):
        """Input step of one code, 2 Iu over gmb."""
        return self.bits[0] * (1 / self.gmb_foldp + 1 / self.gmb_foldn)


def unit_errors(dac, delta_vt, delta_beta):
    """Relative error of every unit current for draws of (dVT, dbeta) of the units."""
    return (-dac.unit_gm * delta_vt + dac.unit_ids * delta_beta) / dac.unit_ids


def drawn_currents(dac, errors):
    """Bit and half-cell currents of each draw from its 128 unit errors (bit k has 2^k units)."""
    bits = np.empty((errors.shape[0], BITS))
    start = 0
    for bit in range(BITS):
        count = 1 << bit
        bits[:, bit] = dac.bits[bit] / count * (count + errors[:, start:start + count].sum(axis=1))
        start += count
    half = dac.half * (1 + errors[:, start])
    return bits, half


def trim_offset(dac, bits, half, code, half_on):
    """Input offset that a code adds, from code 64 of the nominal DAC.

    A set bit steers its current into foldp, a clear one into foldn, and the
    half-LSB cell adds into foldn while on.
    """
    code = np.asarray(code)
    set_bits = ((code[..., None] >> np.arange(BITS)) & 1).astype(float)
    into_foldp = (set_bits * bits).sum(axis=-1)
    into_foldn = ((1 - set_bits) * bits).sum(axis=-1) + (half if half_on else 0.0)
    nominal_foldp = dac.bits[BITS - 1]
    nominal_foldn = dac.bits[:BITS - 1].sum()
    return (into_foldp - nominal_foldp) / dac.gmb_foldp - (into_foldn - nominal_foldn) / dac.gmb_foldn


def sar_search(offset, dac, bits, half, threshold, noise):
    """Codes that the 7-bit search settles on, one a draw.

    offset is the untrimmed input offset of each draw, threshold the
    comparator's offset over the phase-B gain, noise one column a decision.
    A decision of 1 (OUT rose, offset above the threshold) clears the bit.
    """
    code = np.zeros(offset.shape[0], dtype=int)
    for step, bit in enumerate(range(BITS - 1, -1, -1)):
        trial = code | (1 << bit)
        seen = offset + trim_offset(dac, bits, half, trial, True) + noise[:, step] + threshold
        code = np.where(seen > 0, code, trial)
    return code


def residual(offset, dac, bits, half, code):
    """Offset left at a code, half-LSB cell off."""
    return offset + trim_offset(dac, bits, half, code, False)


def dnl_sigma(dac, sigma_unit):
    """Sigma of the major-carry DNL (63 to 64) in LSB, from the units' sigma."""
    return sigma_unit * math.sqrt((1 << BITS) - 1)


# ----------------------------------------------------------------------------
# Gain error
# ----------------------------------------------------------------------------

def follower_slope_error(gain_inp, gain_inn):
    """dOUT/dIN - 1 of the OTA in unity gain, from its open-loop gains to OUT.

    gain_inn is negative; a common-mode gain shows as gain_inp + gain_inn.
    """
    gain_inp, gain_inn = np.asarray(gain_inp), np.asarray(gain_inn)
    if np.any(gain_inn >= 0) or np.any(gain_inp <= 0):
        raise ModelError("open-loop gains of the wrong sign")
    return (gain_inp + gain_inn - 1) / (1 - gain_inn)


def integrate_error(levels, slope_error, centre=CENTRE):
    """OUT - IN over the levels, zero at the centre, by the trapezoid rule."""
    levels, slope_error = np.asarray(levels), np.asarray(slope_error)
    if np.any(np.diff(levels) <= 0):
        raise ModelError("levels do not rise")
    steps = np.diff(levels) * (slope_error[1:] + slope_error[:-1]) / 2
    error = np.concatenate([[0.0], np.cumsum(steps)])
    return error - np.interp(centre, levels, error)


def input_side_error(current_inp, current_inn, leak_offs, mux_ohm, feedback_ohm, source_ohm=SOURCE_OHM):
    """OUT - IN from the currents on the input side.

    current_inp and current_inn flow into the OTA's inputs, leak_offs out of
    the off switches into MUXO; the first two drop over the source and the
    selected switch, the last over S_FB.
    """
    into_muxo = np.asarray(leak_offs) - np.asarray(current_inp)
    return into_muxo * (source_ohm + np.asarray(mux_ohm)) + np.asarray(current_inn) * np.asarray(feedback_ohm)


def gain_error_pct(levels, error):
    """Worst gain error in percent, by the same reading as the gain bench."""
    levels = np.asarray(levels)
    try:
        return gain_figures({"v(src)": levels, "v(out)": levels + np.asarray(error)}, 0.0)["error_pct"]
    except MeasureError as problem:
        raise ModelError(str(problem)) from None


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def fit_noise(frequency, density):
    """White (V^2/Hz) and flicker (V^2) terms of S(f) = white + flicker / f.

    The fit weighs each point by its own size, so the flicker decade and the
    white floor count alike.
    """
    frequency, density = np.asarray(frequency), np.asarray(density)
    if frequency.size < 4 or np.any(density <= 0) or np.any(frequency <= 0):
        raise ModelError("too few or non-positive noise points")
    basis = np.column_stack([1 / density, 1 / (frequency * density)])
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(density), rcond=None)
    if white <= 0 or flicker < 0:
        raise ModelError(f"noise fit gave white {white:.3g}, flicker {flicker:.3g}")
    return white, flicker


def band_noise(white, flicker, low, high):
    """RMS (V) of white + flicker / f from low to high."""
    return math.sqrt(white * (high - low) + flicker * math.log(high / low))


def thermal_density(ohm, celsius):
    """4 k T R."""
    return 4 * BOLTZMANN * (celsius + KELVIN) * ohm


def decision_noise(white, flicker):
    """RMS noise seen by one decision: white over the open phase B, flicker across the search."""
    return math.sqrt(white / (2 * PHASE_B_S) + flicker * math.log(CAL_S / PHASE_B_S))


# ----------------------------------------------------------------------------
# Extracted OTA
# ----------------------------------------------------------------------------

def subckt_lines(text, name):
    """Element lines of one subcircuit, continuation lines joined."""
    lines, inside = [], False
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
            continue
        if inside and words[0] == ".ends":
            return lines
        if inside:
            if line.startswith("+"):
                if not lines:
                    raise ModelError(f"{name}: continuation with no line before it")
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line)
    raise ModelError(f"no complete subcircuit {name}")


def spice_number(word):
    """A SPICE number with its scale suffix."""
    scales = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", word.lower())
    if not found:
        raise ModelError(f"not a number: {word}")
    return float(found.group(1)) * scales.get(found.group(2), 1.0)


def ota_devices(text):
    """The matched MOS of the OTA's first stage, with role and side from their nets.

    Extraction may swap drain and source, so each is read as a pair of nets.
    """
    devices = []
    for line in subckt_lines(text, "unamux_ota"):
        words = line.split()
        if not words[0].lower().startswith("x") or len(words) < 6:
            continue
        model = words[5].lower()
        if model not in ("sg13_lv_pmos", "sg13_lv_nmos"):
            continue
        drain, gate, source, bulk = (word.lower() for word in words[1:5])
        ends = {drain, source}
        params = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        if "w" not in params or "l" not in params:
            raise ModelError(f"{words[0]}: no w or l")
        count = int(spice_number(params.get("m", "1")))
        role = side = None
        if model == "sg13_lv_pmos" and bulk in ("inp", "inn"):
            role, side = "pair", bulk
        elif model == "sg13_lv_nmos" and gate == "vbn" and "vss" in ends and ends & {"foldp", "foldn"}:
            role, side = "sink", (ends & {"foldp", "foldn"}).pop()
        elif model == "sg13_lv_nmos" and gate == "vbn" and ends & {"foldp", "foldn"} and ends & {"mirror", "first"}:
            role, side = "cascode", (ends & {"foldp", "foldn"}).pop()
        elif model == "sg13_lv_pmos" and gate == "mirror" and ends & {"mirror", "first"}:
            role, side = "mirror", (ends & {"mirror", "first"}).pop()
        if role is None:
            continue
        for copy in range(count):
            devices.append(Device(words[0].lower(), role, side, spice_number(params["w"]),
                                  spice_number(params["l"]), model.split("_")[-1]))
    for role, sides in (("pair", ("inp", "inn")), ("sink", ("foldp", "foldn")),
                        ("cascode", ("foldp", "foldn")), ("mirror", ("mirror", "first"))):
        for side in sides:
            if not any(d.role == role and d.side == side for d in devices):
                raise ModelError(f"extracted OTA: no {role} device on {side}")
    return devices


def dac_unit_size(text):
    """Width and length of the DAC's unit sources, which must all be drawn alike."""
    sizes = []
    for line in subckt_lines(text, "unamux_dac"):
        words = line.split()
        if words[0].lower().startswith("xunit") and len(words) > 5:
            params = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
            if "w" not in params or "l" not in params:
                raise ModelError(f"{words[0]}: no w or l")
            sizes.append((spice_number(params["w"]), spice_number(params["l"])))
    if len(sizes) != 1 << BITS:
        raise ModelError(f"DAC: {len(sizes)} unit sources, expected {1 << BITS}")
    if len(set(sizes)) != 1:
        raise ModelError(f"DAC: unit sources of {len(set(sizes))} sizes")
    return sizes[0]


def mirror_sources(text, devices):
    """The mirror's source net on each side, where its degeneration resistor sits."""
    sources = {}
    for line in subckt_lines(text, "unamux_ota"):
        words = line.split()
        name = words[0].lower()
        for device in devices:
            if device.role == "mirror" and device.name == name:
                drain, source = words[1].lower(), words[3].lower()
                net = source if drain == device.side else drain
                if sources.setdefault(device.side, net) != net:
                    raise ModelError(f"mirror {device.side}: sources on {sources[device.side]} and {net}")
    if set(sources) != {"mirror", "first"}:
        raise ModelError("mirror source nets not found")
    return sources


# ----------------------------------------------------------------------------
# Simulation output
# ----------------------------------------------------------------------------

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_points(text, needed):
    """Values printed after each 'point NAME' line, as {point: {vector: value}}.

    needed maps each point to the vectors it must hold; a missing point,
    vector or a line that does not parse raises.
    """
    points, current = {}, None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("point "):
            current = line.split(None, 1)[1]
            points[current] = {}
            continue
        vector = re.fullmatch(r"(\S+) = (.*)", line)
        if current is None or not vector:
            continue
        name, value = vector.groups()
        found = re.fullmatch(rf"({NUMBER})(?:\s*,\s*({NUMBER}))?", value.strip())
        if not found:
            raise ModelError(f"point {current}: cannot read '{line}'")
        number = float(found.group(1))
        if not math.isfinite(number):
            raise ModelError(f"point {current}: {name} is not finite")
        points[current][name.strip().lower()] = number
    for point, vectors in needed.items():
        if point not in points:
            raise ModelError(f"no point {point} in the output")
        missing = [vector for vector in vectors if vector.lower() not in points[point]]
        if missing:
            raise ModelError(f"point {point}: no {', '.join(missing)}")
    return points


class Simulator:
    """Writes decks into the run folder and runs ngspice one thread at a time."""

    def __init__(self, folder, header, netlist, vdd, vddio, timeout=900):
        self.folder = Path(folder)
        self.header_text = Path(header).read_text()
        self.netlist = Path(netlist).resolve()
        self.vdd, self.vddio, self.timeout = vdd, vddio, timeout
        if not re.search(r"^\.temp\s", self.header_text, re.M):
            raise ModelError(f"{header}: no .temp line")
        pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
        self.init = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n" + "".join(
            f"osdi {pdk / name}.osdi\n" for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"))

    def header(self, celsius):
        return re.sub(r"^\.temp\s.*$", f".temp {celsius:g}", self.header_text, flags=re.M)

    def run(self, name, celsius, body, control):
        folder = self.folder / f"{name}_{celsius:g}C"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(self.init)
        (folder / "header.spice").write_text(self.header(celsius))
        deck = (f"UNAMUX model, {name} at {celsius:g} C\n.include header.spice\n.include {self.netlist}\n"
                f"vdd vdd 0 {self.vdd}\nvddio vddio 0 {self.vddio}\n{body}\n"
                f".control\nset noaskquit\n{control}\n.endc\n.end\n")
        (folder / "run.sp").write_text(deck)
        try:
            done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                                  text=True, timeout=self.timeout)
        except subprocess.TimeoutExpired:
            raise ModelError(f"{name} at {celsius:g} C: ngspice ran past {self.timeout} s") from None
        (folder / "run.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0 or re.search(r"^\s*Error|singular matrix|simulation\(s\) aborted|"
                                             r"Timestep too small|no such vector|not available or has zero length", done.stdout + done.stderr,
                                             re.M | re.I):
            raise ModelError(f"{name} at {celsius:g} C: ngspice failed, see {folder / 'run.log'}")
        return folder, done.stdout


BIAS = """xbias vdd iota idac por_n vdd vddio 0 unamux_bias
.nodeset v(xbias.sense)={vdd} v(xbias.gn)=0.30 v(xbias.gp)={vdd-0.30} v(xbias.cg)={vdd-0.26}
+ v(xbias.cd)={vdd-0.6} v(xbias.sum)=0.25 v(xbias.rising)=0 v(xbias.vflag)=0 v(xbias.ioflag)=0"""

CODE_PINS = """vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 0
vd6 d6 0 {vdd}
vhalf half 0 0"""


def device_vectors(devices):
    names = []
    for device in devices:
        for quantity in ("gm", "gmb", "gds", "ids"):
            names.append(f"@n.xota.{device.name}.nsg13_lv_{device.flavour}[{quantity}]")
    return names


def print_lines(vectors, per_line=6):
    return "\n".join("print " + " ".join(vectors[start:start + per_line])
                     for start in range(0, len(vectors), per_line))


def simulate_ota(sim, celsius, devices, sources, with_gain):
    """Open-loop gains, input currents and operating points of OTA, bias and DAC at mid code.

    A 1e12 H choke closes the loop at DC only, so the operating point is the
    follower's and the AC run at 0.1 Hz sees the open loop.
    """
    body = f"""{BIAS}
xota inp inn out iota vdd foldp foldn vdd 0 unamux_ota
xdac d0 d1 d2 d3 d4 d5 d6 half idac foldp foldn vdd 0 unamux_dac
{CODE_PINS}
vin inpdc 0 dc {CENTRE}
vpac inp inpdc dc 0 ac 0
lservo out innl 1e12
vsinn innl inn 0
cinj inn ninj 1e3
vnac ninj 0 dc 0 ac 0
cload out 0 {PHASE_B_LOAD}"""
    vectors = device_vectors(devices) + [f"v(xota.{net})" for net in sources.values()]
    control = []
    levels = LEVELS if with_gain else [CENTRE]
    for level in levels:
        control.append(f"alter vin dc = {level}\nop\necho \"point {level:.2f}\"\nprint v(out) i(vin) i(vsinn)")
        if with_gain:
            control.append("alter @vpac[acmag] = 1\nalter @vnac[acmag] = 0\nac lin 1 0.1 0.1\n"
                           "let gain_inp = real(v(out))\nprint gain_inp\n"
                           "alter @vpac[acmag] = 0\nalter @vnac[acmag] = 1\nac lin 1 0.1 0.1\n"
                           "let gain_inn = real(v(out))\nprint gain_inn")
    control.append(f"alter vin dc = {CENTRE}\nop\necho \"point devices\"\n"
                   f"print v(out) v(foldp) v(foldn) v(vdd)\n{print_lines(vectors)}")
    control.append(f"alter vd0 dc = {sim.vdd}\nop\necho \"point code65\"\nprint v(out)")
    _, output = sim.run("ota", celsius, body, "\n".join(control))
    needed = {f"{level:.2f}": ["v(out)", "i(vin)", "i(vsinn)"] + (["gain_inp", "gain_inn"] if with_gain else [])
              for level in levels}
    needed["devices"] = ["v(out)", "v(foldp)", "v(foldn)", "v(vdd)"] + vectors
    needed["code65"] = ["v(out)"]
    points = read_points(output, needed)
    for device in devices:
        values = points["devices"]
        device.op = {quantity: abs(values[f"@n.xota.{device.name}.nsg13_lv_{device.flavour}[{quantity}]"])
                     for quantity in ("gm", "gmb", "gds", "ids")}
    return points


def simulate_dac(sim, celsius, foldp, foldn):
    """Bit and half-cell currents into fold nodes held at their working voltages."""
    body = f"""{BIAS}
xdac d0 d1 d2 d3 d4 d5 d6 half idac foldp foldn vdd 0 unamux_dac
{CODE_PINS.replace("vd6 d6 0 {vdd}", "vd6 d6 0 0")}
vfoldp foldp 0 {foldp}
vfoldn foldn 0 {foldn}"""
    control = ["op\necho \"point zero\"\nprint i(vfoldp) i(vfoldn)"]
    for bit in range(BITS):
        control.append(f"alter vd{bit} dc = {sim.vdd}\nop\necho \"point bit{bit}\"\nprint i(vfoldp) i(vfoldn)\n"
                       f"alter vd{bit} dc = 0")
    units = [f"@n.xdac.xunit{bit}_0.nsg13_lv_pmos[{quantity}]" for bit in range(BITS) for quantity in ("gm", "ids")]
    control.append(f"alter vhalf dc = {sim.vdd}\nop\necho \"point half\"\nprint i(vfoldp) i(vfoldn)\n"
                   f"{print_lines(units)}")
    _, output = sim.run("dac", celsius, body, "\n".join(control))
    needed = {"zero": ["i(vfoldp)", "i(vfoldn)"], "half": ["i(vfoldp)", "i(vfoldn)"] + units}
    needed.update({f"bit{bit}": ["i(vfoldp)", "i(vfoldn)"] for bit in range(BITS)})
    return read_points(output, needed)


def simulate_switch(sim, celsius):
    """On-resistance and off leakage of the switch over the levels, and off leakage from the rails."""
    body = """xon  aon  bon  vdd vdd vddio 0 unamux_switch
xoff aoff boff 0   vdd vddio 0 unamux_switch
xlow alow blow 0   vdd vddio 0 unamux_switch
xtop atop btop 0   vdd vddio 0 unamux_switch
vaon  aon  0 0.6
vbon  bon  0 0.601
vaoff aoff 0 0.6
vboff boff 0 0.6
valow alow 0 0
vblow blow 0 0.9
vatop atop 0 {vdd}
vbtop btop 0 0.25"""
    control = []
    for level in LEVELS:
        control.append(f"alter vaon dc = {level}\nalter vbon dc = {level + 1e-3}\nalter vboff dc = {level}\n"
                       f"op\necho \"point {level:.2f}\"\nprint i(vbon) i(vboff)")
    control.append("echo \"point rails\"\nprint i(vblow) i(vbtop)")
    _, output = sim.run("switch", celsius, body, "\n".join(control))
    needed = {f"{level:.2f}": ["i(vbon)", "i(vboff)"] for level in LEVELS}
    needed["rails"] = ["i(vblow)", "i(vbtop)"]
    return read_points(output, needed)


def simulate_phase_b(sim, celsius):
    """OUT moved in one open phase B by a step of STEP_V at INP, both signs, Cc lifted."""
    body = f"""{BIAS}
xota inp inn out iota 0 foldp foldn vdd 0 unamux_ota
xdac d0 d1 d2 d3 d4 d5 d6 half idac foldp foldn vdd 0 unamux_dac
{CODE_PINS}
vin inpdc 0 dc {CENTRE}
vstep inp inpdc dc 0 pulse(0 {STEP_V} 10n 5n 5n 10u 20u)
lservo out inn 1e12
cinj inn 0 1e3
cload out 0 {PHASE_B_LOAD}"""
    stop = 15e-9 + PHASE_B_S
    control = (f"tran 5n {stop + 5e-9:.4g}\nmeas tran rise find v(out) at={stop:.4g}\n"
                              f"alter @vstep[pulse] = [ 0 {-STEP_V} 10n 5n 5n 10u 20u ]\n"
               f"tran 5n {stop + 5e-9:.4g}\nmeas tran fall find v(out) at={stop:.4g}\n"
               "echo \"point phase_b\"\necho \"rise = $&tran1.rise\"\necho \"fall = $&tran2.fall\"")
    _, output = sim.run("phase_b", celsius, body, control)
    points = read_points(output, {"phase_b": ["rise", "fall"]})
    return points["phase_b"]


def simulate_noise(sim, celsius):
    """Input-referred noise density of the OTA in unity gain."""
    body = f"""{BIAS}
xota inp out out iota vdd foldp foldn vdd 0 unamux_ota
xdac d0 d1 d2 d3 d4 d5 d6 half idac foldp foldn vdd 0 unamux_dac
{CODE_PINS}
vin inp 0 dc {CENTRE} ac 1
cload out 0 2p"""
    control = ("set wr_singlescale\nset wr_vecnames\n"
               f"noise v(out) vin dec 10 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}\n"
               "setplot noise1\nwrdata noise.dat inoise_spectrum")
    folder, _ = sim.run("noise", celsius, body, control)
    try:
        columns = read_wrdata(folder / "noise.dat", ["inoise_spectrum"], analysis="sweep")
    except MeasureError as problem:
        raise ModelError(str(problem)) from None
    return columns["time"], columns["inoise_spectrum"] ** 2


def simulate_channel_gain(sim, celsius):
    """The transistors' gain error: the channel core at DC, input swept through the mux."""
    body = f""".include {ROOT / 'cells/unamux_mux.spice'}
.include {ROOT / 'cells/unamux_core.spice'}
vsrc src 0 {CENTRE}
vpark park 0 {CENTRE}
rsrc src in4 20k
rp0 park in0 20k
rp1 park in1 20k
rp2 park in2 20k
rp3 park in3 20k
rp5 park in5 20k
rp6 park in6 20k
rp7 park in7 20k
vhost host 0 {{vdd}}
xcore in0 in1 in2 in3 in4 in5 in6 in7 out 0 0 0 0 host 0 0 0 host 0 host host 0 0 host
+ 0 0 0 0 0 0 host host por_n dec vdd vddio 0 unamux_core
cadc out 0 2p
.nodeset v(xcore.xcomp.q)=0 v(xcore.xcomp.qb)={{vdd}}
+ v(xcore.xbias.sense)={{vdd}} v(xcore.xbias.gn)=0.30 v(xcore.xbias.gp)={{vdd-0.30}} v(xcore.xbias.cg)={{vdd-0.26}}
+ v(xcore.xbias.cd)={{vdd-0.6}} v(xcore.xbias.sum)=0.25 v(xcore.xbias.rising)=0 v(xcore.xbias.vflag)=0
+ v(xcore.xbias.ioflag)=0"""
    control = ("set wr_singlescale\nset wr_vecnames\n"
               f"dc vsrc {LEVELS[0]} {LEVELS[-1]} 0.05\nwrdata gain.dat v(src) v(out)")
    folder, _ = sim.run("channel_gain", celsius, body, control)
    try:
        columns = read_wrdata(folder / "gain.dat", ["v(src)", "v(out)"], analysis="sweep")
        return gain_figures(columns, sim.vdd)["error_pct"]
    except MeasureError as problem:
        raise ModelError(str(problem)) from None


# ----------------------------------------------------------------------------
# Parameters at one temperature
# ----------------------------------------------------------------------------

@dataclass
class Fit:
    """Every parameter that the figures use, at one temperature."""
    celsius: float
    devices: list
    mirror_ohm: dict
    offset: float
    lsb_sim: float
    dac: Dac
    points: dict


def fit_temperature(sim, celsius, netlist_text, with_gain):
    devices = ota_devices(netlist_text)
    sources = mirror_sources(netlist_text, devices)
    points = simulate_ota(sim, celsius, devices, sources, with_gain)
    values = points["devices"]
    mirror_ohm = {}
    for side, net in sources.items():
        current = sum(d.op["ids"] for d in devices if d.role == "mirror" and d.side == side)
        mirror_ohm[side] = (values["v(vdd)"] - values[f"v(xota.{net})"]) / current
    offset = values["v(out)"] - CENTRE
    lsb_sim = points["code65"]["v(out)"] - values["v(out)"]

    dac_points = simulate_dac(sim, celsius, values["v(foldp)"], values["v(foldn)"])
    zero = dac_points["zero"]["i(vfoldp)"] - dac_points["zero"]["i(vfoldn)"]
    bits = np.array([(dac_points[f"bit{bit}"]["i(vfoldp)"] - dac_points[f"bit{bit}"]["i(vfoldn)"] - zero) / 2
                     for bit in range(BITS)])
    half = -(dac_points["half"]["i(vfoldp)"] - dac_points["half"]["i(vfoldn)"] - zero)
    if np.any(bits <= 0) or half <= 0:
        raise ModelError(f"DAC at {celsius:g} C: a bit or the half cell steers the wrong way")
    terms = fold_terms(devices)
    unit = dac_points["half"]
    dac = Dac(bits, half, abs(unit["@n.xdac.xunit0_0.nsg13_lv_pmos[gm]"]),
              abs(unit["@n.xdac.xunit0_0.nsg13_lv_pmos[ids]"]), terms["foldp"]["gmb"], terms["foldn"]["gmb"])
    return Fit(celsius, devices, mirror_ohm, offset, lsb_sim, dac, points)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def draw_mismatch(rng, fit, mismatch, count, unit_size):
    """Seeded draws of (dVT, dbeta) for the OTA's devices and the DAC's 128 units."""
    sigma = np.array([mismatch[d.flavour].sigmas(d.width, d.length) for d in fit.devices])
    ota_vt = rng.standard_normal((count, len(fit.devices))) * sigma[:, 0]
    ota_beta = rng.standard_normal((count, len(fit.devices))) * sigma[:, 1]
    unit_vt_sigma, unit_beta_sigma = mismatch["pmos"].sigmas(*unit_size)
    unit_vt = rng.standard_normal((count, 1 << BITS)) * unit_vt_sigma
    unit_beta = rng.standard_normal((count, 1 << BITS)) * unit_beta_sigma
    return ota_vt, ota_beta, unit_vt, unit_beta


def untrimmed(fit, ota_vt, ota_beta):
    """Offset of each draw before trim: the systematic part and the mismatch through gmb."""
    return fit.offset + current_errors(fit.devices, ota_vt, ota_beta) @ referral(fit.devices, fit.mirror_ohm)


def calibrate(fit, draws, threshold, noise):
    ota_vt, ota_beta, unit_vt, unit_beta = draws
    offset = untrimmed(fit, ota_vt, ota_beta)
    bits, half = drawn_currents(fit.dac, unit_errors(fit.dac, unit_vt, unit_beta))
    code = sar_search(offset, fit.dac, bits, half, threshold, noise)
    return code, offset, bits, half


def comparator_sigma(netlist_text, mismatch):
    """Offset sigma of the StrongARM's input pair, sqrt(2) sigma VT; latch terms are left out."""
    pair = []
    for line in subckt_lines(netlist_text, "unamux_comp"):
        words = line.split()
        if words[0].lower() in ("xins", "xinm"):
            params = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
            pair.append(mismatch["nmos"].sigmas(spice_number(params["w"]), spice_number(params["l"]))[0])
    if len(pair) != 2:
        raise ModelError("comparator input pair xins, xinm not found")
    return math.sqrt(pair[0] ** 2 + pair[1] ** 2)


def figures(sim, corner_celsius, netlist_text, mismatch):
    out = {}

    # corner
    fit = fit_temperature(sim, corner_celsius, netlist_text, with_gain=True)
    switch = simulate_switch(sim, corner_celsius)
    levels = np.array(LEVELS)
    points = [fit.points[f"{level:.2f}"] for level in LEVELS]
    sw = [switch[f"{level:.2f}"] for level in LEVELS]
    gain_inp = np.array([p["gain_inp"] for p in points])
    gain_inn = np.array([p["gain_inn"] for p in points])
    ron = np.array([1e-3 / s["i(vbon)"] for s in sw])
    leak = OFF_CHANNELS * np.array([s["i(vboff)"] for s in sw])
    current_inp = np.array([-p["i(vin)"] for p in points])
    current_inn = np.array([p["i(vsinn)"] for p in points])
    error = integrate_error(levels, follower_slope_error(gain_inp, gain_inn)) \
        + input_side_error(current_inp, current_inn, leak, ron, ron)
    model_gain = gain_error_pct(levels, error)
    transistor_gain = simulate_channel_gain(sim, corner_celsius)
    out["gain_agree_pp"] = abs(model_gain - transistor_gain)
    out["gain_error_pct"] = model_gain
    out["transistor_gain_error_pct"] = transistor_gain
    out["open_loop_gain_db"] = 20 * math.log10(float(np.min(gain_inp - gain_inn) / 2))

    # off channels from the opposite rail
    rails = switch["rails"]
    ron_low, ron_top = np.interp([0.9, 0.25], levels, ron)
    out["offchan_uv"] = 1e6 * max(abs(OFF_CHANNELS * rails["i(vblow)"] * (SOURCE_OHM + ron_low)),
                                  abs(OFF_CHANNELS * rails["i(vbtop)"] * (SOURCE_OHM + ron_top)))

    # noise
    frequency, density = simulate_noise(sim, corner_celsius)
    white, flicker = fit_noise(frequency, density)
    source = thermal_density(2 * float(np.interp(CENTRE, levels, ron)), corner_celsius)
    out["noise_uvrms"] = 1e6 * band_noise(white + source, flicker, *NOISE_BAND)
    out["white_nv"] = 1e9 * math.sqrt(white)
    out["flicker_corner_hz"] = flicker / white

    # trim and search
    phase_b = simulate_phase_b(sim, corner_celsius)
    gain_b = (phase_b["rise"] - phase_b["fall"]) / (2 * STEP_V)
    if gain_b <= 0:
        raise ModelError(f"phase-B gain {gain_b:.3g} is not positive")
    sigma_comp = comparator_sigma(netlist_text, mismatch)
    sigma_decision = decision_noise(white, flicker)
    out["phase_b_gain"] = gain_b
    out["comparator_sigma_mv"] = 1e3 * sigma_comp
    out["decision_noise_uv"] = 1e6 * sigma_decision
    sigma_pre = pretrim_sigma(fit.devices, mismatch, fit.mirror_ohm)
    lsb = fit.dac.lsb()
    half_range = lsb * ((1 << BITS) - 1) / 2
    unit_size = dac_unit_size(netlist_text)
    sigma_unit = math.hypot(*(np.array(mismatch["pmos"].sigmas(*unit_size))
                              * [fit.dac.unit_gm / fit.dac.unit_ids, 1.0]))
    out["pretrim_sigma_mv"] = 1e3 * sigma_pre
    out["systematic_offset_mv"] = 1e3 * fit.offset
    out["lsb_mv"] = 1e3 * lsb
    out["lsb_transistor_mv"] = 1e3 * fit.lsb_sim
    out["half_range_mv"] = 1e3 * half_range
    out["trim_share_sigma"] = sigma_pre / half_range
    out["dnl_3sigma_lsb"] = 3 * dnl_sigma(fit.dac, sigma_unit)

    rng = np.random.default_rng(SEED)
    draws = draw_mismatch(rng, fit, mismatch, DRAWS, unit_size)
    threshold = rng.standard_normal(DRAWS)[:, None] * sigma_comp / gain_b
    noise = rng.standard_normal((DRAWS, BITS)) * sigma_decision
    code, offset, bits, half = calibrate(fit, draws, threshold[:, 0], noise)
    left = residual(offset, fit.dac, bits, half, code)
    out["cal_yield_pct"] = 100.0 * float(np.mean(np.abs(left) <= LIMIT_V))
    out["residual_worst_mv"] = 1e3 * float(np.max(np.abs(left)))
    out["codes_at_ends"] = int(np.sum((code == 0) | (code == (1 << BITS) - 1)))
    np.savetxt(sim.folder / "residual.dat", np.column_stack([code, 1e3 * left]), fmt=["%d", "%.6f"],
               header="code residual_mv")

    # drift, trimmed cold and held hot
    cold = fit if corner_celsius == COLD else fit_temperature(sim, COLD, netlist_text, with_gain=False)
    hot = fit if corner_celsius == HOT else fit_temperature(sim, HOT, netlist_text, with_gain=False)
    code_cold, offset_cold, bits_cold, half_cold = calibrate(cold, draws, threshold[:, 0], noise)
    ota_vt, ota_beta, unit_vt, unit_beta = draws
    bits_hot, half_hot = drawn_currents(hot.dac, unit_errors(hot.dac, unit_vt, unit_beta))
    drift = residual(untrimmed(hot, ota_vt, ota_beta), hot.dac, bits_hot, half_hot, code_cold) \
        - residual(offset_cold, cold.dac, bits_cold, half_cold, code_cold)
    out["drift_mv"] = 1e3 * float(np.max(np.abs(drift)))
    out["drift_systematic_mv"] = 1e3 * (hot.offset - cold.offset)
    out["lsb_cold_mv"] = 1e3 * cold.dac.lsb()
    out["lsb_hot_mv"] = 1e3 * hot.dac.lsb()
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    try:
        folder = Path(arguments.folder or os.environ["SIGNOFF_DIR"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        sim = Simulator(folder, os.environ["SIGNOFF_HEADER"], netlist,
                        float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDIO"]))
        library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
            "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
        mismatch = {flavour: read_mismatch(library, flavour) for flavour in ("nmos", "pmos")}
        results = figures(sim, float(os.environ["SIGNOFF_TEMP"]), netlist.read_text(), mismatch)
    except (ModelError, KeyError, ValueError, OSError) as error:
        print(f"unamux_model: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
