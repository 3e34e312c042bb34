import json
import math
from dataclasses import dataclass, field
from functools import lru_cache
from numbers import Real
from pathlib import Path

import numpy as np
from scipy.optimize import differential_evolution

from ..kit import KitError, kit as find_kit, limits as read_limits

# corner formulas of the PGA in "A 760 nW, 180 nm CMOS Fully-Analog Voice Activity
# Detection System for Domestic Environment", Section III-A


def _positive(name: str, value) -> float:
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value) or value <= 0:
        raise KitError(f"{name} must be a positive finite number, got {value!r}")
    return float(value)


def low_pass_corner(c_i, r_i) -> float:
    """Upper -3 dB corner 1/(2 pi R_I C_I) in Hz, from C_I in F and R_I in ohm."""
    return 1 / (2 * math.pi * _positive("r_i", r_i) * _positive("c_i", c_i))


def high_pass_corner(c_f, r_f_sw) -> float:
    """Lower -3 dB corner 1/(2 pi C_F R_F,SW) in Hz, from C_F in F and R_F,SW in ohm."""
    return 1 / (2 * math.pi * _positive("c_f", c_f) * _positive("r_f_sw", r_f_sw))


def switched_resistance(r_f, closed, open, charge_f=0.0) -> float:
    """Mean resistance R_F (S_C + S_O) / S_C of R_F behind a switch that is closed
    for S_C and open for S_O in every period (times or counts of clock periods).

    A string dumps charge_f of charge per volt across it at each closure, which
    its capacitance to the substrate took up while the switch was open; that
    conducts charge_f / (S_C + S_O) beside the resistor, with the times in s."""
    closed = _positive("closed", closed)
    period = closed + _positive("open", open)
    if isinstance(charge_f, bool) or not isinstance(charge_f, Real) or not math.isfinite(charge_f) or charge_f < 0:
        raise KitError(f"charge_f must be a finite number of at least 0, got {charge_f!r}")
    return 1 / (closed / (period * _positive("r_f", r_f)) + charge_f / period)


# the OTA's solver

BLOCK = "pga"
CELL = "pga_ota"

# the slots of each device in the layout's plans share its fingers evenly
SLOTTED = {
    "tail": "xmtail", "sink": "xmsinkp", "cmfb_tail": "xmctailp",
    "pair": "xm1", "load": "xm3", "diode": "xm7", "second": "xm9", "cmfb_pair": "xm5p",
}


def overshoot_margin(overshoot_pct: float) -> float:
    """Phase margin in degrees of a two-pole loop whose step overshoots by overshoot_pct."""
    if not 0 < overshoot_pct < 100:
        raise KitError(f"an overshoot must lie between 0 and 100 %, got {overshoot_pct!r}")
    logarithm = math.log(overshoot_pct / 100)
    zeta = -logarithm / math.sqrt(math.pi**2 + logarithm**2)
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta**4) - 2 * zeta**2)))


def worst(values: dict, sense: str) -> tuple:
    """(corner, value) of the lowest value for sense 'min' or the highest for 'max'."""
    if sense not in ("min", "max"):
        raise KitError(f"sense must be 'min' or 'max', got {sense!r}")
    if not values:
        raise KitError("no corner to choose the worst from")
    for corner, value in values.items():
        if not isinstance(value, Real) or isinstance(value, bool) or math.isnan(value):
            raise KitError(f"the figure at {corner} is not a number: {value!r}")
    pick = min if sense == "min" else max
    corner = pick(values, key=lambda name: values[name])
    return corner, values[corner]


@dataclass(frozen=True)
class Row:
    """One limit the first-order model must hold, with the solver's margin applied."""
    name: str
    figure: str
    sense: str
    limit: float
    unit: str
    why: str
    crossings: bool = False

    def shortfall(self, value: float) -> float:
        """How far value falls short of the limit, 0 when it holds."""
        if math.isnan(value):
            return math.inf
        return max(0.0, self.limit - value) if self.sense == "min" else max(0.0, value - self.limit)


# loop transfer functions

FREQUENCIES = np.logspace(0, 8, 321)


@dataclass(frozen=True)
class Stages:
    """Small-signal model of the two-stage Miller OTA, one side. cz is the nulling
    resistor's capacitance to the substrate, spread evenly along it."""
    gm1: float
    r1: float
    c1: float
    gm2: float
    r2: float
    cc: float
    rz: float
    cz: float = 0.0

    def miller(self, frequency) -> tuple:
        """Admittances (y11, y12, y22) of the miller branch between n1 and the output:
        the nulling resistor as a uniform RC line, then cc."""
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        if self.cz <= 0:
            series = s * self.cc / (1 + s * self.rz * self.cc)
            return series, -series, series

        # chain matrix of the line times that of the series cc
        theta = np.sqrt(s * self.rz * self.cz)
        impedance = np.sqrt(self.rz / (s * self.cz))
        a, b = np.cosh(theta), impedance * np.sinh(theta)
        c, d = np.sinh(theta) / impedance, np.cosh(theta)
        b, d = a / (s * self.cc) + b, c / (s * self.cc) + d
        return d / b, -1 / b, a / b

    def gain(self, frequency, load):
        """Differential gain A(j 2 pi f) with the output loaded by the admittance load
        (siemens, at each frequency)."""
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        y1 = 1 / self.r1 + s * self.c1
        y2 = 1 / self.r2 + load
        y11, y12, y22 = self.miller(frequency)

        # nodal analysis of n1 and the output for a unit input current into n1
        determinant = (y1 + y11) * (y2 + y22) - y12 * (y12 + self.gm2)
        output = (y12 + self.gm2) / determinant
        return self.gm1 * output


def crossings(loop: np.ndarray, frequencies: np.ndarray = FREQUENCIES, phase=None) -> list:
    """(frequency, phase margin in degrees) of every falling unity crossing of loop."""
    magnitude = np.abs(loop)
    if phase is None:
        phase = np.unwrap(np.angle(loop))
    found = []
    for index in np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]:
        fraction = math.log(magnitude[index]) / math.log(magnitude[index] / magnitude[index + 1])
        frequency = frequencies[index] * (frequencies[index + 1] / frequencies[index]) ** fraction
        angle = phase[index] + fraction * (phase[index + 1] - phase[index])
        found.append((float(frequency), math.degrees(angle) + 180))
    return found


def margin(loop: np.ndarray, frequencies: np.ndarray = FREQUENCIES, phase=None) -> tuple:
    """(unity-gain frequency, lowest phase margin) of a loop, the margin -180 when it never
    crosses unity, shows positive feedback at the lowest frequency or leaves -180 to 180."""
    if loop[0].real <= 0 or abs(loop[0]) < 1:
        return math.nan, -180.0
    found = crossings(loop, frequencies, phase)
    if not found:
        return math.nan, -180.0
    frequency, lowest = min(found, key=lambda pair: pair[1])
    if not -180 <= lowest <= 180:
        lowest = -180.0
    return found[-1][0], lowest


# device tables of one corner

class Devices:
    def __init__(self, tables: dict, corner: str):
        self.tables = tables
        self.corner = corner

    @lru_cache(maxsize=None)
    def point(self, kind: str, finger_um: float, length_um: float, density: float, vds: float, vsb: float):
        return self.tables[kind].at_density(finger_um, length_um, density, vds, vsb)

    @lru_cache(maxsize=None)
    def at_vgs(self, kind: str, finger_um: float, length_um: float, vgs: float, vds: float, vsb: float):
        return self.tables[kind].at_vgs(finger_um, length_um, vgs, vds, vsb)

    @lru_cache(maxsize=None)
    def follower(self, kind: str, finger_um: float, length_um: float, density: float, vds: float, vcm: float):
        """Operating point of a device whose gate sits at vcm and whose source follows it."""
        vsb, before = 0.4, None
        for _ in range(8):
            point = self.point(kind, finger_um, length_um, density, vds, _volts(vsb))
            following = vcm - point.vgs
            if abs(following - vsb) < 5e-4:
                return point, following

            # secant steps on the source's mismatch, which settle in fewer lookups
            # than plain substitution
            mismatch, guess = following - vsb, following
            if before is not None and mismatch != before[1] and vsb != before[0]:
                secant = vsb - mismatch * (vsb - before[0]) / (mismatch - before[1])
                if 0 <= secant <= vcm:
                    guess = secant
            before = (vsb, mismatch)
            vsb = guess
        raise KitError(f"{kind} of L {length_um:g} um at {density:.4g} A/um: its source does not settle below vcm at {self.corner}")

    @lru_cache(maxsize=None)
    def diode(self, kind: str, finger_um: float, length_um: float, density: float):
        """Operating point of a diode-connected device, VDS equal to VGS."""
        vds = 0.4
        for _ in range(8):
            point = self.point(kind, finger_um, length_um, density, _volts(vds), 0.0)
            if abs(point.vgs - vds) < 5e-4:
                return point
            vds = point.vgs
        raise KitError(f"{kind} diode of L {length_um:g} um at {density:.4g} A/um does not settle at {self.corner}")

    def output_conductance(self, kind: str, finger_um: float, length_um: float, density: float, vds: float, vsb: float) -> float:
        """gds per um, never below the NMOS's at the same L and density, because the
        kit's lv PMOS shows self gains several times the NMOS's."""
        own = self.point(kind, finger_um, length_um, density, vds, vsb).gds
        if kind == "pmos":
            return max(own, self.point("nmos", finger_um, length_um, density, vds, vsb).gds)
        return own


def _settled(name: str, value: float, before: float, corner: str) -> None:
    """The last of a fixed count of passes must move a current by less than 0.1 %."""
    if abs(value - before) > 1e-3 * abs(value):
        raise KitError(f"the {name} current does not settle at {corner}: {before * 1e9:.4g} nA, then {value * 1e9:.4g} nA")


def _key(value: float) -> float:
    """value to five digits, so that the lookups' caches hit across the search"""
    return float(f"{value:.5g}")


def _volts(value: float) -> float:
    return round(value, 3)


# the OTA

GROUPS = ("sink", "pair", "load", "second", "cmfb_pair")


@dataclass(frozen=True)
class Choice:
    """One point of the search: fingers, lengths and the compensation."""
    ctail: int
    ratio: int
    sink: int
    pair_length: float
    pair_fingers: int
    load_length: float
    diode_fingers: int
    second_length: float
    second_fingers: int
    cmfb_length: float
    cmfb_fingers: int
    miller_um: float
    segments: int


@dataclass
class Figures:
    figures: dict = field(default_factory=dict)
    model: dict = field(default_factory=dict)
    branches: dict = field(default_factory=dict)
    rows: dict = field(default_factory=dict)


class Ota:
    """First-order model of pga_ota from its design table and the corners' device tables."""

    def __init__(self, design: dict, limits: dict, tables: dict, passives: dict, slots: dict, crossings=()):
        self.design = design
        self.settings = _table(design, "sizing")
        self.groups = {name: _table(self.settings, "groups", name) for name in GROUPS}
        self.network = _table(self.settings, "network")
        self.corners = {corner.name: corner for corner in _corners(limits)}
        self.crossings = [corner.name for corner in crossings]
        for corner in crossings:
            if corner.name in self.corners:
                raise KitError(f"crossing {corner.name} takes the name of a corner")
            self.corners[corner.name] = corner
        for what, given in (("device tables", tables), ("passive figures", passives)):
            missing = sorted(set(self.corners) - set(given))
            if missing:
                raise KitError(f"no {what} for the corners {', '.join(missing)}")
        self.devices = {name: Devices(tables[name], name) for name in self.corners}
        self.passives = passives
        missing = sorted(set(SLOTTED) - set(slots))
        if missing:
            raise KitError(f"the layout's plans give no slots for {', '.join(missing)}")
        self.slots = slots
        self.lengths = {name: _number_list(self.groups[name], "lengths_um") for name in GROUPS}
        self.rows, self.f_high_hz = self._rows(limits)
        self.evaluations = 0

    def _rows(self, limits: dict) -> tuple:
        settings = self.settings
        rows = {row.get("name"): row for row in limits.get("spec", []) if isinstance(row, dict)}
        needed = {"supply_current": "max", "noise": "max", "f_high": "min", "phase_margin": "min",
                  "phase_margin_codes": "min", "cm_overshoot": "max"}
        for name, key in needed.items():
            if name not in rows or not isinstance(rows[name].get(key), Real):
                raise KitError(f"the specification table has no row {name} with a {key} limit")
        supply = rows["supply_current"]["max"] - _number(settings, "other_supply_na")
        noise = rows["noise"]["max"]
        pm_margin = _number(settings, "pm_margin_deg")
        overshoot = rows["cm_overshoot"]["max"]
        return [
            Row("supply_current", "idd_na", "max", supply * (1 - _number(settings, "supply_margin")), "nA",
                f"the row's {rows['supply_current']['max']:g} nA less the PGA's other branches and the margin"),
            Row("noise", "noise_pga_uvrms", "max", noise * (1 - _number(settings, "noise_margin")), "uVrms",
                f"the row's {noise:g} uVrms less the margin, with the PGA's other sources"),
            Row("f_high", "loop_gain_f_high", "min", _number(settings, "corner_loop_gain"), "",
                f"loop gain at the row's {rows['f_high']['min']:g} Hz at the 12 dB setting"),
            Row("phase_margin", "pm_deg", "min", rows["phase_margin"]["min"] + pm_margin, "deg",
                f"the row's {rows['phase_margin']['min']:g} deg and a margin of {pm_margin:g}", True),
            Row("phase_margin_codes", "pm_codes_deg", "min", rows["phase_margin_codes"]["min"] + pm_margin, "deg",
                f"the row's {rows['phase_margin_codes']['min']:g} deg and a margin of {pm_margin:g}", True),
            Row("cm_overshoot", "cm_pm_deg", "min", overshoot_margin(overshoot) + _number(settings, "cm_pm_margin_deg"), "deg",
                f"the common-mode margin of a two-pole loop that overshoots by the row's {overshoot:g} %, and a margin", True),
            Row("dc_gain", "dc_gain_db", "min", _number(settings, "dc_gain_db"), "dB", "the open-loop gain of the design table", True),
            Row("slew", "slew_mv_per_us", "min", 2 * math.pi * rows["f_high"]["min"] * _number(settings, "swing_mv") * 1e-6
                * _number(settings, "slew_factor"), "mV/us",
                f"the output sink's slew rate against {_number(settings, 'slew_factor'):g} times the steepest slope of the swing at the row's {rows['f_high']['min']:g} Hz", True),
            Row("headroom", "headroom_mv", "min", _number(settings, "headroom_mv"), "mV",
                "drain-source voltage above 2 I_D / g_m in every branch", True),
        ], float(rows["f_high"]["min"])

    # search space

    def bounds(self) -> list:
        groups = self.groups
        return [
            _range(groups["sink"], "cmfb_tail_steps"), _range(groups["load"], "ratio"), _range(groups["sink"], "sink_steps"),
            (0, len(self.lengths["pair"]) - 1), _range(groups["pair"], "fingers"),
            (0, len(self.lengths["load"]) - 1), _range(groups["load"], "diode_fingers"),
            (0, len(self.lengths["second"]) - 1), _range(groups["second"], "fingers"),
            (0, len(self.lengths["cmfb_pair"]) - 1), _range(groups["cmfb_pair"], "fingers"),
            tuple(2 * value for value in _range(_table(self.settings, "miller"), "side_um")),
            _range(_table(self.settings, "nulling"), "segments"),
        ]

    def choice(self, vector) -> Choice:
        values = [int(round(value)) for value in vector]
        lengths = self.lengths
        return Choice(
            ctail=values[0] * self.slots["cmfb_tail"], ratio=values[1], sink=values[2] * self.slots["sink"],
            pair_length=lengths["pair"][values[3]], pair_fingers=values[4],
            load_length=lengths["load"][values[5]], diode_fingers=values[6],
            second_length=lengths["second"][values[7]], second_fingers=values[8],
            cmfb_length=lengths["cmfb_pair"][values[9]], cmfb_fingers=values[10],
            miller_um=values[11] / 2, segments=values[12],
        )

    def fingers(self, choice: Choice) -> dict:
        return {
            "ref": _whole(self.groups["sink"], "ref_fingers"),
            "tail": 2 * choice.ratio * choice.ctail,
            "sink": choice.sink,
            "cmfb_tail": choice.ctail,
            "pair": choice.pair_fingers,
            "load": choice.ratio * choice.diode_fingers,
            "diode": choice.diode_fingers,
            "second": choice.second_fingers,
            "cmfb_pair": choice.cmfb_fingers,
        }

    def blocked(self, choice: Choice) -> list:
        """Devices whose fingers the slots of the layout's plans cannot share evenly."""
        fingers = self.fingers(choice)
        fingers["pair"] *= _whole(self.groups["pair"], "units")
        return [name for name, count in fingers.items() if name in self.slots and count % self.slots[name]]

    # the model at one corner

    def evaluate(self, choice: Choice, corner_name: str) -> Figures:
        self.evaluations += 1
        corner = self.corners[corner_name]
        devices = self.devices[corner_name]
        passives = self.passives[corner_name]
        settings, groups = self.settings, self.groups
        vdd, vcm = corner.vdd, _number(self.design, "vcm")
        fingers = self.fingers(choice)
        width = {name: _number(groups[name], "finger_um") for name in GROUPS}

        # the reference and its mirrors, whose currents follow their own drain voltages
        w_sink = width["sink"]
        sink_length = self.lengths["sink"][0]
        unit = _number(self.design, "ibias_na") * 1e-9 / fingers["ref"]
        reference = devices.diode("nmos", w_sink, sink_length, _key(unit / w_sink))

        def mirrored(count: int, vds: float) -> float:
            return devices.at_vgs("nmos", w_sink, sink_length, reference.vgs, _volts(vds), 0.0).id * w_sink * count

        sink = mirrored(fingers["sink"], vcm)
        second = sink + _number(settings, "load_na") * 1e-9
        w9 = width["second"] * choice.second_fingers
        stage = devices.point("pmos", width["second"], choice.second_length, _key(second / w9), _volts(vdd - vcm), 0.0)
        v_n1 = vdd - stage.vgs

        # tail and input pair, solved together through the tail's drain voltage
        w1 = width["pair"] * choice.pair_fingers * _whole(groups["pair"], "units")
        tail, v_tail = unit * fingers["tail"], vcm - 0.2
        for _ in range(4):
            pair, v_tail = devices.follower("nmos", width["pair"], choice.pair_length, _key(tail / 2 / w1), _volts(v_n1 - v_tail), vcm)
            tail, before = mirrored(fingers["tail"], v_tail), tail
        _settled("tail", tail, before, corner_name)

        # loads carry half the tail; the cmfb diode at their gate voltage carries what
        # its own drain voltage gives, and the sense pairs share it
        w3 = width["load"] * fingers["load"]
        w7 = width["load"] * fingers["diode"]
        load = devices.point("pmos", width["load"], choice.load_length, _key(tail / 2 / w3), _volts(stage.vgs), 0.0)
        diode = devices.at_vgs("pmos", width["load"], choice.load_length, load.vgs, _volts(load.vgs), 0.0)
        diode_current = diode.id * w7
        w5 = width["cmfb_pair"] * choice.cmfb_fingers
        sensed = diode_current / 2
        ctail, v_ctail = unit * fingers["cmfb_tail"], vcm - 0.3
        v_cmfb = vdd - load.vgs
        for _ in range(4):
            reference_side = ctail - sensed
            if reference_side <= 0:
                raise KitError(f"at {corner_name} the cmfb diode asks {sensed * 1e9:.3g} nA of each sense pair, "
                               f"more than its {ctail * 1e9:.3g} nA tail")
            sense_ref, v_ctail = devices.follower("nmos", width["cmfb_pair"], choice.cmfb_length, _key(reference_side / w5),
                                                  _volts(v_cmfb - v_ctail), vcm)
            ctail, before = mirrored(fingers["cmfb_tail"], v_ctail), ctail
        _settled("cmfb tail", ctail, before, corner_name)
        cmo_current = 2 * (ctail - sensed)
        cmo = devices.diode("pmos", width["load"], choice.load_length, _key(cmo_current / w7))
        sense = devices.point("nmos", width["cmfb_pair"], choice.cmfb_length, _key(sensed / w5), _volts(v_cmfb - v_ctail),
                              _volts(v_ctail))
        vocm = v_ctail + sense.vgs - vcm

        # headroom of every branch above 2 I_D / g_m
        swing = _number(settings, "swing_mv") * 1e-3
        v_cmo = vdd - cmo.vgs
        headroom = {
            "xmtail": v_tail - 2 / reference.gm_id,
            "xm1": v_n1 - v_tail - 2 / pair.gm_id,
            "xm3": stage.vgs - 2 / load.gm_id,
            "xm9": vdd - vcm - swing - 2 / stage.gm_id,
            "xmsinkp": vcm - swing - 2 / reference.gm_id,
            "xmctailp": v_ctail - 2 / reference.gm_id,
            "xm5p": v_cmfb - v_ctail - 2 / sense.gm_id,
            "xm6p": v_cmo - v_ctail - 2 / sense_ref.gm_id,
        }
        w_out = w_sink * fingers["sink"]

        # small signal
        gm1 = pair.gm * w1
        gds1 = pair.gds * w1
        gds3 = devices.output_conductance("pmos", width["load"], choice.load_length, _key(tail / 2 / w3), _volts(stage.vgs), 0.0) * w3
        gm9 = stage.gm * w9
        gds9 = devices.output_conductance("pmos", width["second"], choice.second_length, _key(second / w9), _volts(vdd - vcm), 0.0) * w9
        gds_out = devices.at_vgs("nmos", w_sink, sink_length, reference.vgs, _volts(vcm), 0.0).gds * w_out
        wiring = _number(settings, "wiring_ff") * 1e-15
        c1 = pair.drain_capacitance * w1 + load.drain_capacitance * w3 + stage.gate_capacitance * w9 + wiring
        c_out = stage.drain_capacitance * w9 + reference.drain_capacitance * w_out + sense.gate_capacitance * w5 + wiring
        cc = passives["cmim_f_per_um2"] * choice.miller_um**2 + passives["cmim_f_per_um"] * 4 * choice.miller_um
        rz = passives["segment_ohm"] * choice.segments
        stages = Stages(gm1, 1 / (gds1 + gds3), c1, gm9, 1 / (gds9 + gds_out), cc, rz, passives["segment_f"] * choice.segments)
        dc_gain = gm1 / (gds1 + gds3) * gm9 / (gds9 + gds_out)

        # the five codes' loops through the pga's feedback network
        load_c = _number(settings, "load_pf") * 1e-12
        c_gate = pair.gate_capacitance * w1
        ratio = load.gm * w3 / (diode.gm * w7)
        c_cmfb = diode.gate_capacitance * w7 + diode.drain_capacitance * w7 + 2 * load.gate_capacitance * w3 + 2 * sense.drain_capacitance * w5
        diode_pole = diode.gm * w7 / (c_cmfb + wiring) / (2 * math.pi)
        codes = self.codes()
        betas, loads = zip(*(self.network_at(FREQUENCIES, ci, cf, c_gate) for ci, cf in codes))
        gains = stages.gain(FREQUENCIES, 2j * np.pi * FREQUENCIES * (load_c + c_out) + np.array(loads))
        loops = np.array(betas) * gains
        commons = ratio * sense.gm * w5 / gm1 * gains / (1 + 1j * FREQUENCIES / diode_pole)
        phases = np.unwrap(np.angle(np.concatenate([loops, commons])), axis=1)
        count = len(codes)
        margins = []
        for code in range(count):
            ugf, pm = margin(loops[code], FREQUENCIES, phases[code])
            margins.append((ugf, pm, margin(commons[code], FREQUENCIES, phases[count + code])[1]))
        codes = margins

        # loop gain at the lowest upper corner of the 12 dB setting
        ci, cf = _number_list(self.network, "ci_pf")[0] * 1e-12, _number_list(self.network, "cf_pf")[0] * 1e-12
        beta_high, load_high = self.network_at(np.array([self.f_high_hz]), ci * 1e12, cf * 1e12, c_gate)
        load_high = 2j * np.pi * self.f_high_hz * (load_c + c_out) + load_high
        loop_high = abs(beta_high[0] * stages.gain([self.f_high_hz], load_high)[0])

        # input noise of the OTA, both sides, over the noise row's band; the pga's
        # noise gain at 12 dB is (c_i + c_f + c_gate) / c_i
        low, high = _number_list(settings, "noise_band_hz")
        white = pair.sid * w1 + load.sid * w3
        flicker = pair.sfl * w1 + load.sfl * w3
        noise = math.sqrt(2 * (white * (high - low) + flicker * math.log(high / low))) / gm1
        noise_gain = (ci + cf + c_gate) / ci
        pga_noise = math.hypot(noise_gain * noise * 1e6, *_number_list(settings, "noise_others_uvrms"))

        idd = unit * fingers["ref"] + tail + 2 * second + 2 * ctail
        result = Figures()
        result.figures = {
            "idd_na": idd * 1e9,
            "dc_gain_db": 20 * math.log10(dc_gain),
            "ugf_khz": codes[-1][0] / 1e3,
            "pm_deg": codes[-1][1],
            "noise_uvrms": noise * 1e6,
            "vocm_mv": vocm * 1e3,
            "pm_codes_deg": min(code[1] for code in codes),
        }
        result.model = {
            "cm_pm_deg": min(code[2] for code in codes),
            "noise_pga_uvrms": pga_noise,
            "loop_gain_f_high": loop_high,
            "headroom_mv": min(headroom.values()) * 1e3,
            "slew_mv_per_us": sink / (max(self.network_capacitance(ci, cf, c_gate) for ci, cf in self.codes()) + load_c + c_out + cc) * 1e-3,
            "miller_pf": cc * 1e12,
            "nulling_mohm": rz * 1e-6,
            "nulling_ff": stages.cz * 1e15,
            "gm1_us": gm1 * 1e6,
            "gm2_us": gm9 * 1e6,
            "pair_gm_id": pair.gm_id,
            "load_gm_id": load.gm_id,
            "sense_gm_id": sense.gm_id,
            "diode_pole_khz": diode_pole / 1e3,
        }
        branches = {
            "xmref": unit * fingers["ref"], "xmtail": tail,
            "xmsinkp": sink, "xmsinkn": sink, "xmctailp": ctail, "xmctailn": ctail,
            "xm1": tail / 2, "xm2": tail / 2, "xm3": tail / 2, "xm4": tail / 2,
            "xm9": second, "xm10": second,
            "xm5p": sensed, "xm6p": ctail - sensed, "xm5n": sensed, "xm6n": ctail - sensed,
            "xm7": diode_current, "xm8": cmo_current,
        }
        result.branches = {name: value * 1e9 for name, value in branches.items()}
        values = {**result.figures, **result.model}
        crossing = corner_name in self.crossings
        result.rows = {row.name: (values[row.figure], row.shortfall(values[row.figure]))
                       for row in self.rows if row.crossings or not crossing}
        result.model["tightest_branch"] = min(headroom, key=headroom.get)
        return result

    def codes(self) -> list:
        return list(zip(_number_list(self.network, "ci_pf"), _number_list(self.network, "cf_pf"), strict=True))

    def network_at(self, frequencies, ci_pf: float, cf_pf: float, c_gate: float) -> tuple:
        """Feedback factor and the admittance that one side of the network puts on its
        output, at one code: c_f in parallel with the switched resistor's mean value from
        the output to the virtual ground, which carries the pair's gate and c_i, whose
        far plate meets r_i and the parked units of the bank."""
        network = self.network
        s = 2j * np.pi * np.asarray(frequencies, dtype=float)
        ci, cf = ci_pf * 1e-12, cf_pf * 1e-12
        parked = _number(network, "ci_bank_pf") * 1e-12 - ci
        r_i = _number(network, "r_i_mohm") * 1e6
        r_f = 1 / (2 * math.pi * _number(network, "f_low_hz") * cf)
        far = 1 / (1 / r_i + s * parked) if parked > 0 else np.full_like(s, r_i)
        ground = 1 / (s * c_gate + 1 / (1 / (s * ci) + far))
        feedback = 1 / (s * cf + 1 / r_f)
        return ground / (ground + feedback), 1 / (ground + feedback)

    def network_capacitance(self, ci_pf: float, cf_pf: float, c_gate: float) -> float:
        """Capacitance on an output above the network's upper corner, r_i open."""
        ci, cf = ci_pf * 1e-12, cf_pf * 1e-12
        parked = _number(self.network, "ci_bank_pf") * 1e-12 - ci
        c_ground = c_gate + (ci * parked / (ci + parked) if parked > 0 else 0.0)
        return cf * c_ground / (cf + c_ground)

    def area(self, choice: Choice) -> float:
        """Gate area of every transistor and both miller capacitors in um2."""
        fingers = self.fingers(choice)
        width = {name: _number(self.groups[name], "finger_um") for name in GROUPS}
        units = _whole(self.groups["pair"], "units")
        sinks = fingers["ref"] + fingers["tail"] + 2 * fingers["sink"] + 2 * fingers["cmfb_tail"]
        gates = (
            width["sink"] * self.lengths["sink"][0] * sinks
            + 2 * width["pair"] * choice.pair_length * fingers["pair"] * units
            + 2 * width["load"] * choice.load_length * (fingers["load"] + fingers["diode"])
            + 2 * width["second"] * choice.second_length * fingers["second"]
            + 4 * width["cmfb_pair"] * choice.cmfb_length * fingers["cmfb_pair"]
        )
        return gates + 2 * choice.miller_um**2

    def supply_fingers(self, choice: Choice) -> int:
        fingers = self.fingers(choice)
        return fingers["ref"] + fingers["tail"] + 2 * fingers["sink"] + 2 * fingers["cmfb_tail"]

    def shortfalls(self, choice: Choice) -> dict:
        """Each row's worst shortfall over the corners, as (shortfall, corner, figure)."""
        blocked = self.blocked(choice)
        if blocked:
            return {"layout": (math.inf, "", f"the fingers of {', '.join(blocked)} are not shared evenly by their slots")}
        shortfalls, values = {}, {}
        for name in self.corners:
            try:
                figures = self.evaluate(choice, name)
            except KitError as error:
                return {"tables": (math.inf, name, str(error))}
            for row, (value, short) in figures.rows.items():
                shortfalls.setdefault(row, {})[name] = short
                values.setdefault(row, {})[name] = value
        found = {}
        for row, by_corner in shortfalls.items():
            corner, short = worst(by_corner, "max")
            found[row] = (short, corner, values[row][corner])
        return found

    def cost(self, vector) -> float:
        """Supply current in reference units with the area as a tie-break, and far above
        every feasible cost the sum of the shortfalls, each relative to its limit."""
        choice = self.choice(vector)
        rows = self.shortfalls(choice)
        limits = {row.name: max(abs(row.limit), 1.0) for row in self.rows}
        missed = sum(min(short / limits.get(name, 1.0), 10.0) for name, (short, _, _) in rows.items() if short > 0)
        current = self.supply_fingers(choice)
        if missed:
            return 1e6 + 1e3 * missed + current
        return current + 1e-5 * self.area(choice)


def _corners(limits: dict) -> list:
    from ..kit import _corners as parse
    return parse(limits, "the specification table")


def _table(values: dict, *keys: str) -> dict:
    table = values
    for key in keys:
        if not isinstance(table, dict) or not isinstance(table.get(key), dict):
            raise KitError(f"blocks/{BLOCK}/design.toml: [{CELL}] has no table {'.'.join(keys)}")
        table = table[key]
    return table


def _number(table: dict, key: str) -> float:
    value = table.get(key) if isinstance(table, dict) else None
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise KitError(f"blocks/{BLOCK}/design.toml: {key} must be a number, got {value!r}")
    return float(value)


def _whole(table: dict, key: str) -> int:
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise KitError(f"blocks/{BLOCK}/design.toml: {key} must be a whole number of at least 1, got {value!r}")
    return value


def _number_list(table: dict, key: str) -> list:
    values = table.get(key) if isinstance(table, dict) else None
    if (not isinstance(values, list) or not values
            or not all(isinstance(value, Real) and not isinstance(value, bool) and math.isfinite(value) for value in values)):
        raise KitError(f"blocks/{BLOCK}/design.toml: {key} must be a list of numbers, got {values!r}")
    return [float(value) for value in values]


def _range(table: dict, key: str) -> tuple:
    values = table.get(key)
    if (not isinstance(values, list) or len(values) != 2
            or not all(isinstance(value, int) and not isinstance(value, bool) for value in values)
            or not 1 <= values[0] <= values[1]):
        raise KitError(f"blocks/{BLOCK}/design.toml: {key} must be [least, most] whole numbers, got {values!r}")
    return values[0], values[1]


# passives of each corner

SIDES_UM = (20.0, 50.0)

# two MIM capacitors of the sides SIDES_UM and their capacitance at 1 kHz, which
# mim_fit() turns into a capacitance per area and per edge
MIM_LINES = f"""vs s 0 dc 0 ac 1
xs s 0 cap_cmim w={SIDES_UM[0]:g}u l={SIDES_UM[0]:g}u
vl l 0 dc 0 ac 1
xl l 0 cap_cmim w={SIDES_UM[1]:g}u l={SIDES_UM[1]:g}u
"""
MIM_CONTROL = """ac lin 1 1k 1k
let small_f = abs(i(vs)) / (2 * pi * 1k)
let large_f = abs(i(vl)) / (2 * pi * 1k)
echo "small_f = $&small_f"
echo "large_f = $&large_f"
"""


def mim_fit(figures) -> tuple[float, float]:
    """MIM capacitance per um2 and per um of edge from c = a s^2 + 4 p s at both sides."""
    small, large = SIDES_UM
    matrix = np.array([[small**2, 4 * small], [large**2, 4 * large]])
    area, edge = np.linalg.solve(matrix, [figures["small_f"], figures["large_f"]])
    return float(area), float(edge)


RESISTORS = ("rhigh", "rppd")


def passives_deck(corner, kind: str, width_um: float, length_um: float) -> str:
    """One nulling segment's resistance, and its capacitance to the substrate from an
    end whose far end is left open."""
    from ..spice import corner_header
    return f"""passives of the ota's compensation at {corner.name}
{corner_header(corner)}vr r 0 1
xr r 0 0 {kind} w={width_um:g}u l={length_um:g}u
vo o 0 dc 0 ac 1
xo o open 0 {kind} w={width_um:g}u l={length_um:g}u
ro open 0 1e15
{MIM_LINES}.control
op
let segment_ohm = -1 / i(vr)
echo "segment_ohm = $&segment_ohm"
{MIM_CONTROL}let segment_f = abs(i(vo)) / (2 * pi * 1k)
echo "segment_f = $&segment_f"
.endc
.end
"""


def resistor_kind(nulling: dict) -> str:
    kind = nulling.get("kind")
    if kind not in RESISTORS:
        raise KitError(f"blocks/{BLOCK}/design.toml: the nulling resistor's kind must be one of {', '.join(RESISTORS)}, got {kind!r}")
    return kind


def passives(corners: list, nulling: dict, folder: Path, workers=None) -> tuple[dict, int]:
    """Resistance and capacitance of one nulling segment and the MIM capacitance per um2
    and per um of edge at each corner, from one ngspice run a corner; returns the figures
    and the count of runs."""
    from ..spice import run_many
    kind = resistor_kind(nulling)
    width, length = _number(nulling, "width_um"), _number(nulling, "length_um")
    jobs = [(passives_deck(corner, kind, width, length), folder / corner.name, ["segment_ohm", "small_f", "large_f", "segment_f"])
            for corner in corners]
    results = run_many(jobs, workers=workers)
    found = {}
    for corner, figures in zip(corners, results):
        area, edge = mim_fit(figures)
        if figures["segment_ohm"] <= 0 or figures["segment_f"] <= 0 or area <= 0:
            raise KitError(f"passives at {corner.name}: a segment of {figures['segment_ohm']:g} ohm and "
                           f"{figures['segment_f']:g} F and {area:g} F/um2 make no sense")
        found[corner.name] = {"segment_ohm": figures["segment_ohm"], "segment_f": figures["segment_f"],
                              "cmim_f_per_um2": float(area), "cmim_f_per_um": float(edge)}
    return found, len(jobs)


# the search

def layout_slots(design: dict) -> dict:
    """Slots of each sized device in the layout's plans."""
    plans = design.get("layout", {}).get("rows") if isinstance(design.get("layout"), dict) else None
    if not isinstance(plans, dict):
        raise KitError(f"blocks/{BLOCK}/design.toml has no [{CELL}.layout.rows] table")
    counts = {}
    for plan in plans.values():
        for row in plan:
            for name in row:
                counts[name] = counts.get(name, 0) + 1
    return {key: counts[device] for key, device in SLOTTED.items() if device in counts}


def search(ota: Ota, seed: int, iterations: int, population: int):
    """Differential evolution over the whole numbers of the search space."""
    bounds = ota.bounds()
    result = differential_evolution(
        ota.cost, bounds, integrality=[True] * len(bounds), seed=seed, maxiter=iterations,
        popsize=population, polish=False, tol=0, updating="immediate", workers=1,
    )
    return ota.choice(result.x)


def infeasible(ota: Ota, choice: Choice) -> list:
    """Lines naming every row the choice misses, with its corner and by how much."""
    lines = []
    limits = {row.name: row for row in ota.rows}
    for name, (short, corner, value) in ota.shortfalls(choice).items():
        if short <= 0:
            continue
        row = limits.get(name)
        if row is None:
            lines.append(f"{name}: {value}")
            continue
        bound = "at least" if row.sense == "min" else "at most"
        lines.append(f"{name}: {value:.4g} {row.unit} at {corner} against {bound} {row.limit:.4g} ({row.why}), {short:.3g} short")
    return lines


def sizing(ota: Ota, choice: Choice) -> dict:
    """The sizes of the choice and the model's figures at every corner."""
    fingers = ota.fingers(choice)
    groups = ota.groups

    def group(name, length, count, **extra):
        table = groups[name]
        return {"kind": table["kind"], "finger_um": table["finger_um"], "length_um": length, "fingers": count, **extra}

    nulling = _table(ota.settings, "nulling")
    predicted, crossings = {}, {}
    for name in ota.corners:
        figures = ota.evaluate(choice, name)
        (crossings if name in ota.crossings else predicted)[name] = {
            "figures": {key: round(value, 4) for key, value in figures.figures.items()},
            "model": {key: (round(value, 4) if isinstance(value, float) else value) for key, value in figures.model.items()},
            "branches_na": {key: round(value, 4) for key, value in figures.branches.items()},
        }
    return {
        "generated": f"by `bladesizer size {BLOCK}` from signoff/{BLOCK}.limits.toml, blocks/{BLOCK}/design.toml and the device tables",
        "cell": CELL,
        "groups": {
            "sink": group("sink", ota.lengths["sink"][0], {key: fingers[key] for key in ("ref", "tail", "sink", "cmfb_tail")}),
            "pair": group("pair", choice.pair_length, fingers["pair"], units=_whole(groups["pair"], "units")),
            "load": group("load", choice.load_length, {"load": fingers["load"], "diode": fingers["diode"]}),
            "second": group("second", choice.second_length, fingers["second"]),
            "cmfb_pair": group("cmfb_pair", choice.cmfb_length, fingers["cmfb_pair"]),
        },
        "miller": {"side_um": choice.miller_um},
        "nulling": {"kind": resistor_kind(nulling), "width_um": nulling["width_um"], "length_um": nulling["length_um"],
                    "segments": choice.segments},
        "predicted": predicted,
        "crossings": crossings,
    }


def assemble(root: Path, tables_folder=None, workers=None, runs=None) -> tuple:
    """The OTA's model from the project's files, with the count of ngspice runs for the passives."""
    from ..gmid import load_table
    from ..netlist import design_table

    root = Path(root)
    limits = read_limits(root / "signoff" / f"{BLOCK}.limits.toml")
    design = design_table(CELL, root)
    settings = _table(design, "sizing")
    devices = find_kit(limits["kit"])
    folder = Path(tables_folder) if tables_folder else root / "build" / "gmid"
    extra = crossing_corners(root)
    corners = _corners(limits) + extra

    # tables ahead of ngspice, so that missing tables stop at once; corners of one
    # process and temperature share theirs, which hold the groups' finger widths only
    # (both types all of them, because a pmos's gds is held to the nmos's)
    widths = [_number(_table(settings, "groups", name), "finger_um") for name in GROUPS]
    loaded = {}
    tables = {}
    for corner in corners:
        tables[corner.name] = {}
        for kind, model in (("nmos", devices.nmos), ("pmos", devices.pmos)):
            key = (model, corner.process, corner.temp)
            if key not in loaded:
                loaded[key] = load_table(model, corner, folder, widths)
            tables[corner.name][kind] = loaded[key]
    figures, count = passives(corners, _table(settings, "nulling"), Path(runs) if runs else root / "build" / "size" / BLOCK, workers)
    return Ota(design, limits, tables, figures, layout_slots(design), extra), count


def size(root: Path, tables_folder=None, workers=None, write=True) -> tuple:
    """Sizes pga_ota; returns (sizing, report lines, count of model evaluations, count of ngspice runs)."""
    from ..netlist import sizing_path

    ota, runs = assemble(root, tables_folder, workers)
    search_table = _table(ota.settings, "search")
    choice = search(ota, _whole(search_table, "seed"), _whole(search_table, "iterations"), _whole(search_table, "population"))
    missed = infeasible(ota, choice)
    if missed:
        raise KitError(f"{CELL}: no sizing meets the specification; the best found misses\n  " + "\n  ".join(missed))
    result = sizing(ota, choice)
    if write:
        sizing_path(CELL, Path(root)).write_text(json.dumps(result, indent=2) + "\n")
    return result, report(result), ota.evaluations, runs


def report(result: dict) -> list:
    columns = {**result["predicted"], **result.get("crossings", {})}
    corners = list(columns)
    width = max(12, max(len(name) for name in corners) + 2)
    lines = [f"{'figure':<20}" + "".join(f"{name:>{width}}" for name in corners)]
    for part in ("figures", "model"):
        for key in columns[corners[0]][part]:
            values = [columns[name][part][key] for name in corners]
            lines.append(f"{key:<20}" + "".join(f"{value:>{width}.4g}" if isinstance(value, float) else f"{value:>{width}}" for value in values))
    return lines


def crossing_corners(root: Path) -> list:
    """The project's crossings, where the loops' rows hold beside the corners."""
    from ..kit import CROSSINGS, crossings
    return crossings(Path(root) / CROSSINGS)
