"""Edge-by-edge loop model"""

import json
import math
from pathlib import Path

import numpy as np
from scipy import linalg

from hyarin import measure

BOLTZMANN = 1.380649e-23
REFERENCE_HZ = 250e6
PERIOD = 1 / REFERENCE_HZ
DIVIDES = (14, 15, 16, 17, 18)
MEASURED_DIVIDE = 16     # blocks are measured at the 4 GHz lock point
BANDS = 16
ITRIM_CODES = 8
RELEASE_DELAY = 160e-12
WINDOW_MID = 4           # the DAC window that band search presets c1 in
JITTER_BAND = (100e3, 100e6)
CORNERS = ("tt", "ss_hot", "ff_cold")
CONTROLS = ("band", "ndiv", "itrim", "boost", "en_bias", "en_reg", "en_ref", "en_out", "div_rst",
            "pfd_rst", "hold", "force_up", "force_dn", "coarse", "isolate", "dac_rst", "dac",
            "window", "cmp_clk")


class ParameterError(ValueError):
    pass


def _curve(name, values, length=None, minimum=2):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ParameterError(f"{name} is not numeric") from None
    if array.ndim != 1 or array.size < minimum:
        raise ParameterError(f"{name} needs at least {minimum} values")
    if length is not None and array.size != length:
        raise ParameterError(f"{name} has {array.size} values, expected {length}")
    if not np.all(np.isfinite(array)):
        raise ParameterError(f"{name} holds a value that is not finite")
    return array


def _value(name, value, low=0.0, high=None):
    if value is None or isinstance(value, bool):
        raise ParameterError(f"{name} is missing")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ParameterError(f"{name} is not a number") from None
    if not math.isfinite(number):
        raise ParameterError(f"{name} is not finite")
    if low is not None and number <= low:
        raise ParameterError(f"{name} must be above {low:g}, is {number:g}")
    if high is not None and number >= high:
        raise ParameterError(f"{name} must be below {high:g}, is {number:g}")
    return number


def _section(data, name):
    if not isinstance(data.get(name), dict):
        raise ParameterError(f"section {name!r} is missing")
    return data[name]


def _rising(name, x, y):
    if np.any(np.diff(x) <= 0):
        raise ParameterError(f"{name}: its abscissa must increase strictly")
    if np.any(np.diff(y) <= 0):
        raise ParameterError(f"{name} must rise")


class Blocks:
    """Measured block parameters of one corner, in SI units."""

    def __init__(self, data, corner=None):
        if not isinstance(data, dict):
            raise ParameterError("block parameters must be a mapping")
        self.data = data

        # Corner
        self.corner = data.get("corner")
        if self.corner not in CORNERS:
            raise ParameterError(f"corner {self.corner!r} is not one of {', '.join(CORNERS)}")
        if corner is not None and corner != self.corner:
            raise ParameterError(f"parameters are for {self.corner}, not {corner}")
        self.reference_hz = _value("reference_hz", data.get("reference_hz"))
        self.period = 1 / self.reference_hz
        low, high = _curve("control_range", data.get("control_range"), 2)
        if not 0 < low < high:
            raise ParameterError("control_range must be two rising positive voltages")
        self.control_range = (float(low), float(high))

        # Tuning curves through the regulator
        tuning = _section(data, "tuning")
        self.tuning_vctrl = _curve("tuning.vctrl", tuning.get("vctrl"), minimum=3)
        rows = tuning.get("frequency")
        if not isinstance(rows, list) or len(rows) != BANDS:
            raise ParameterError(f"tuning.frequency needs {BANDS} bands")

        # A band left null was not measured in this run, and the loop refuses it
        self.tuning = [None if row is None else _curve(f"tuning.frequency[{band}]", row, self.tuning_vctrl.size)
                       for band, row in enumerate(rows)]
        if all(row is None for row in self.tuning):
            raise ParameterError("no band was measured")
        for band, row in enumerate(self.tuning):
            if row is None:
                continue
            _rising(f"tuning curve of band {band}", self.tuning_vctrl, row)
            if row[0] <= 0:
                raise ParameterError(f"tuning curve of band {band} must be positive")

        # Loop current against trim code
        bias = _section(data, "bias")
        self.itotal = _curve("bias.itotal", bias.get("itotal"), ITRIM_CODES)
        _rising("bias.itotal against code", np.arange(ITRIM_CODES), self.itotal)
        if self.itotal[0] <= 0:
            raise ParameterError("bias.itotal must be positive")
        self.boost_factor = _value("bias.boost_factor", bias.get("boost_factor"), 1.0)

        # PFD pump per unit of steered current
        pump = _section(data, "pump")
        self.pump_vctrl = _curve("pump.vctrl", pump.get("vctrl"))
        if np.any(np.diff(self.pump_vctrl) <= 0):
            raise ParameterError("pump.vctrl must increase strictly")
        self.pump_ipfd = _value("pump.ipfd", pump.get("ipfd"))
        self.pump_up, self.pump_dn = {}, {}
        for side, table in (("up", self.pump_up), ("dn", self.pump_dn)):
            rows = pump.get(side)
            if not isinstance(rows, dict):
                raise ParameterError(f"pump.{side} is missing")
            for divide in DIVIDES:
                row = _curve(f"pump.{side}[{divide}]", rows.get(str(divide)), self.pump_vctrl.size)
                if np.any(row <= 0):
                    raise ParameterError(f"pump.{side} at N = {divide} must be positive")
                table[divide] = row / self.pump_ipfd

        # Sampling pump charge against phase error
        sampler = _section(data, "sampler")
        self.sampler_error = _curve("sampler.phase_error", sampler.get("phase_error"), minimum=5)
        self.sampler_charge = _curve("sampler.charge", sampler.get("charge"), self.sampler_error.size)
        if np.any(np.diff(self.sampler_error) <= 0):
            raise ParameterError("sampler.phase_error must increase strictly")
        self.sampler_iss = _value("sampler.iss", sampler.get("iss"))
        self.sampler_offset = self._sampler_zero()

        # Handover law and its integrator
        handover = _section(data, "handover")
        self.handover_error = _curve("handover.phase_error", handover.get("phase_error"))
        self.handover_share = _curve("handover.share", handover.get("share"), self.handover_error.size)
        if np.any(np.diff(self.handover_error) <= 0) or self.handover_error[0] < 0:
            raise ParameterError("handover.phase_error must be positive and increase strictly")
        if np.any(np.diff(self.handover_share) < 0):
            raise ParameterError("handover.share must not fall with phase error")
        if np.any(self.handover_share < 0) or np.any(self.handover_share > 1):
            raise ParameterError("handover.share must lie in 0 to 1")
        self.handover_tau = _value("handover.time_constant", handover.get("time_constant"))
        self.midpoint = self.handover_midpoint()

        # The law at each measured loop current, where the blocks carry more than one
        laws = handover.get("laws") or [{"itotal": None, "share": handover.get("share")}]
        self.handover_itotal = np.array([law.get("itotal") or 0.0 for law in laws], dtype=float)
        self.handover_laws = np.array([_curve("handover.laws.share", law.get("share"), self.handover_error.size)
                                       for law in laws])
        if self.handover_itotal.size > 1 and np.any(np.diff(self.handover_itotal) <= 0):
            raise ParameterError("handover.laws must be given at rising itotal")
        if np.any(np.diff(self.handover_laws, axis=1) < 0) or np.any(self.handover_laws < 0) \
                or np.any(self.handover_laws > 1):
            raise ParameterError("every handover law must rise within 0 to 1")

        # Each law's time constant at each error and pe_large's thresholds; a law measured without
        # them takes the file's one time constant and its own midpoint
        self.handover_taus = np.array([
            _curve("handover.laws.time_constant", law["time_constant"], self.handover_error.size)
            if law.get("time_constant") is not None else np.full(self.handover_error.size, self.handover_tau)
            for law in laws])
        if np.any(self.handover_taus <= 0):
            raise ParameterError("every handover time constant must be positive")
        self.pe_large_thresholds = np.array([
            [_value(f"handover.laws.{key}", law[key], low=None) if key in law else self.handover_midpoint(shares)
             for key in ("pe_large_rise", "pe_large_fall")]
            for law, shares in zip(laws, self.handover_laws)])
        if np.any(self.pe_large_thresholds < 0):
            raise ParameterError("pe_large's thresholds must not be negative")

        # Divider and PFD
        divider = _section(data, "divider")
        self.divider_delay = _value("divider.delay", divider.get("delay"))
        self.release_cycles = int(_value("divider.release_cycles_less_n",
                                         divider.get("release_cycles_less_n"), low=None))
        if not -3 <= self.release_cycles <= 1:
            raise ParameterError("divider.release_cycles_less_n must lie in -3 to 1")
        self.pfd_offset = _value("divider.pfd_offset", divider.get("pfd_offset"), low=None)
        if abs(self.pfd_offset) > 200e-12:
            raise ParameterError(f"divider.pfd_offset of {self.pfd_offset:g} s is not credible")

        # Regulator
        regulator = _section(data, "regulator")
        self.regulator_gain = _value("regulator.gain", regulator.get("gain"))
        self.regulator_pole = _value("regulator.pole_hz", regulator.get("pole_hz"))

        # Filter
        passive = _section(data, "filter")
        self.r1 = _value("filter.r1", passive.get("r1"))
        self.c1 = _value("filter.c1", passive.get("c1"))
        self.c2 = _value("filter.c2", passive.get("c2"))
        self.c1_leakage = _value("filter.c1_leakage", passive.get("c1_leakage"), low=None)
        if abs(self.c1_leakage) > 1e-6:
            raise ParameterError(f"filter.c1_leakage of {self.c1_leakage:g} A is not credible")

        # Follower that holds vctrl at c1 while C1 is isolated, and its leakage onto vctrl in lock.
        # Blocks measured before the standby path was built carry no follower, and are read with
        # vctrl held at c1 exactly and no leakage.
        follower = data.get("follower")
        if follower is None and self._before_standby_path(data):
            follower = {"offset": 0.0, "leakage_vctrl": 0.0}
            self.follower_measured = False
        else:
            follower = _section(data, "follower")
            self.follower_measured = True
        self.follower_offset = _value("follower.offset", follower.get("offset"), low=None)
        if abs(self.follower_offset) > 50e-3:
            raise ParameterError(f"follower.offset of {self.follower_offset:g} V is not credible")
        self.follower_leakage = _value("follower.leakage_vctrl", follower.get("leakage_vctrl"), low=None)
        if abs(self.follower_leakage) > 1e-6:
            raise ParameterError(f"follower.leakage_vctrl of {self.follower_leakage:g} A is not credible")

        # Restore path onto c1
        force = _section(data, "force")
        self.force_up = {0: _value("force.up_fine", force.get("up_fine")),
                         1: _value("force.up_coarse", force.get("up_coarse"))}
        self.force_dn = {0: _value("force.dn_fine", force.get("dn_fine")),
                         1: _value("force.dn_coarse", force.get("dn_coarse"))}

        # DAC and comparator
        dac = _section(data, "dac")
        windows = dac.get("windows")
        if not isinstance(windows, list) or len(windows) != 8:
            raise ParameterError("dac.windows needs eight (vlo, vhi) pairs")
        self.dac_windows = []
        for index, pair in enumerate(windows):
            vlo, vhi = _curve(f"dac.windows[{index}]", pair, 2)
            if not 0 < vlo < vhi:
                raise ParameterError(f"dac.windows[{index}] must be 0 < vlo < vhi")
            self.dac_windows.append((float(vlo), float(vhi)))
        self.dac_bits = int(_value("dac.bits", dac.get("bits")))
        comparator = _section(data, "comparator")
        self.comparator_offset = _value("comparator.offset", comparator.get("offset"), low=None)
        self.comparator_noise = _value("comparator.noise", comparator.get("noise"), low=None)
        if self.comparator_noise < 0:
            raise ParameterError("comparator.noise must not be negative")

    @staticmethod
    def _before_standby_path(data):
        """True for blocks measured before the follower, irest and the DAC window were built: one
        span in all eight windows, and the same force current fine and coarse."""
        try:
            windows = data["dac"]["windows"]
            force = data["force"]
            same_windows = len(windows) == 8 and all(list(pair) == list(windows[0]) for pair in windows)
            return same_windows and force["up_fine"] == force["up_coarse"] and force["dn_fine"] == force["dn_coarse"]
        except (KeyError, TypeError):
            return False

    @classmethod
    def load(cls, path, corner=None):
        try:
            data = json.loads(Path(path).read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise ParameterError(f"{path}: {error}") from None
        return cls(data, corner)

    def save(self, path):
        Path(path).write_text(json.dumps(self.data, indent=1) + "\n")

    # Tuning
    def curve(self, band):
        row = self.tuning[band]
        if row is None:
            raise ParameterError(f"band {band} was not measured")
        return row

    def frequency(self, band, vctrl):
        """Ring frequency in Hz at a band for a DC control voltage, extended linearly past the ends."""
        x, y = self.tuning_vctrl, self.curve(band)
        if vctrl < x[0]:
            value = y[0] + (vctrl - x[0]) * (y[1] - y[0]) / (x[1] - x[0])
        elif vctrl > x[-1]:
            value = y[-1] + (vctrl - x[-1]) * (y[-1] - y[-2]) / (x[-1] - x[-2])
        else:
            value = np.interp(vctrl, x, y)
        return max(float(value), 0.0)

    def kvco(self, band, vctrl):
        """Slope of the tuning curve in Hz/V from vctrl."""
        x, y = self.tuning_vctrl, self.curve(band)
        index = int(np.clip(np.searchsorted(x, vctrl), 1, x.size - 1))
        return float((y[index] - y[index - 1]) / (x[index] - x[index - 1]))

    def lock_voltage(self, band, target_hz):
        """vctrl at which a band reaches target_hz, or None outside the control range."""
        if self.tuning[band] is None:
            return None
        x, y = self.tuning_vctrl, self.tuning[band]
        if not y[0] <= target_hz <= y[-1]:
            return None
        vctrl = float(np.interp(target_hz, y, x))
        low, high = self.control_range
        return vctrl if low <= vctrl <= high else None

    def choosable(self, divide):
        """Bands that band search can pick for N: the two whose frequencies at the preset bracket N x fref,
        or the end band, each only where its lock point lies inside the control range."""
        target = divide * self.reference_hz
        preset = self.dac_voltage(2 ** (self.dac_bits - 1), WINDOW_MID)
        measured = [band for band in range(BANDS) if self.tuning[band] is not None]
        below = [band for band in measured if self.frequency(band, preset) <= target]
        above = [band for band in measured if self.frequency(band, preset) > target]
        candidates = ([max(below)] if below else []) + ([min(above)] if above else [])
        return [band for band in candidates if self.lock_voltage(band, target) is not None]

    # Currents
    def loop_current(self, itrim, boost=0):
        if not 0 <= itrim < ITRIM_CODES:
            raise ParameterError(f"itrim {itrim} is outside 0 to {ITRIM_CODES - 1}")
        return float(self.itotal[itrim]) * (self.boost_factor if boost else 1.0)

    def pump_ratio(self, side, divide, vctrl):
        """PFD pump current per unit of ipfd."""
        table = self.pump_up if side == "up" else self.pump_dn
        if divide not in table:
            raise ParameterError(f"no pump figures for N = {divide}")
        return float(np.interp(vctrl, self.pump_vctrl, table[divide]))

    def share(self, error, itotal=None):
        """Share of the steered current in the PFD pump at a PFD error magnitude (s).

        With itotal given, the laws measured at the nearest loop currents are interpolated, and a
        current beyond the measured ones takes the nearest law.
        """
        if itotal is None or self.handover_itotal.size < 2:
            return float(np.interp(abs(error), self.handover_error, self.handover_share))
        shares = [np.interp(abs(error), self.handover_error, law) for law in self.handover_laws]
        return float(np.interp(itotal, self.handover_itotal, shares))

    def handover_midpoint(self, shares=None):
        shares = self.handover_share if shares is None else shares
        if shares[-1] < 0.5 or shares[0] > 0.5:
            return float(self.handover_error[-1] if shares[-1] < 0.5 else 0.0)
        return float(np.interp(0.5, shares, self.handover_error))

    def _at_current(self, values, itotal):
        """A figure of each law, interpolated in itotal as the shares are."""
        if self.handover_itotal.size < 2:
            return float(values[0])
        return float(np.interp(itotal, self.handover_itotal, values))

    def handover_time_constant(self, width, itotal):
        """The handover integrator's time constant with an XOR width of width (s) each period."""
        return self._at_current([np.interp(abs(width), self.handover_error, row) for row in self.handover_taus],
                                itotal)

    def pe_large_threshold(self, itotal, high=False):
        """Integrator state (s of error) above which pe_large rises, or with high, below which it falls."""
        return self._at_current(self.pe_large_thresholds[:, 1 if high else 0], itotal)

    def sampler_charge_at(self, error, ring_period):
        """Charge per cycle at the measured iss for a phase error, extended by half-period symmetry."""
        x, q = self.sampler_error, self.sampler_charge
        sign = 1.0
        for _ in range(4):
            if x[0] <= error <= x[-1]:
                break

            # The differential waveform is odd over half a ring period, so Q(e) = -Q(e - T/2)
            error -= math.copysign(0.5 * ring_period, error)
            sign = -sign
        return sign * float(np.interp(error, x, q))

    def sampler_slope(self, error, window=6e-12):
        """Charge per second of error at the measured iss, a line fitted to the samples within window
        of the error (at least the three nearest), so that one noisy sample does not set the gain."""
        x, q = self.sampler_error, self.sampler_charge
        inside = np.flatnonzero(np.abs(x - error) <= window)
        if inside.size < 3:
            inside = np.argsort(np.abs(x - error))[:3]
        return float(np.polyfit(x[inside], q[inside], 1)[0])

    def _sampler_zero(self):
        x, q = self.sampler_error, self.sampler_charge
        sign_change = np.flatnonzero((q[:-1] < 0) & (q[1:] >= 0))
        if not sign_change.size:
            raise ParameterError("sampler.charge has no rising zero: its sign may be wrong")
        index = sign_change[np.argmin(np.abs(x[sign_change]))]
        zero = float(x[index] - q[index] * (x[index + 1] - x[index]) / (q[index + 1] - q[index]))
        if self.sampler_slope(zero) <= 0:
            raise ParameterError("sampler.charge must rise through its zero")
        return zero

    def dac_voltage(self, code, window=0):
        if not 0 <= code < 2 ** self.dac_bits:
            raise ParameterError(f"DAC code {code} is out of range")
        vlo, vhi = self.dac_windows[window]
        return vlo + (vhi - vlo) * code / 2 ** self.dac_bits

    def lsb(self, window=WINDOW_MID):
        vlo, vhi = self.dac_windows[window]
        return (vhi - vlo) / 2 ** self.dac_bits


class Observation:
    __slots__ = ("div_edges", "pe_large", "cmp", "phase_error", "vctrl", "c1", "frequency")

    def __init__(self, **values):
        for key, value in values.items():
            setattr(self, key, value)

    def __repr__(self):
        return "Observation(" + ", ".join(f"{key}={getattr(self, key)!r}" for key in self.__slots__) + ")"


class Loop:
    """The loop advanced one reference period at a time."""

    def __init__(self, blocks, seed=1, vctrl=None, band=None):
        self.blocks = blocks
        self.random = np.random.default_rng(seed)
        middle = 0.5 * sum(blocks.control_range)
        start = middle if vctrl is None else vctrl

        # Filter and regulator: vctrl, c1, vreg and the period's integral of vreg
        self.state = np.array([start, start, 0.0, 0.0])
        self.phase = float(self.random.uniform(0, 1))
        self.ring_on = False
        self.band = band

        # Divider, PFD and handover
        self.count = None
        self.first_crossing = None
        self.carried = []
        self.pfd_state = 0
        self.handover = 0.0
        self.pe_large = 0
        self.cmp = 0
        self.previous = None
        self.pending_shift = 0.0
        self.transitions = {}

    # Reference
    def step_reference(self, seconds):
        """Move every later reference edge by seconds."""
        self.pending_shift += float(seconds)

    # State-space matrices
    def _transition(self, isolate, regulator_on, duration):
        key = (isolate, regulator_on, round(duration * 1e18))
        if key not in self.transitions:
            b = self.blocks
            wp = 2 * math.pi * b.regulator_pole

            # Connected: C2 dvctrl/dt = (c1 - vctrl)/R1 + i_vctrl, C1 dc1/dt = (vctrl - c1)/R1 + i_force.
            # Isolated: the follower holds vctrl at c1 plus its offset and takes i_vctrl itself, so
            # vctrl moves with c1, and C1 dc1/dt = i_force.
            # dvreg/dt = wp (G vctrl - vreg) while enabled, d(integral)/dt = vreg
            if isolate:
                a = np.zeros((4, 4))
                inputs = np.array([[1.0 / b.c1, 0.0], [1.0 / b.c1, 0.0], [0.0, 0.0], [0.0, 0.0]])
            else:
                g = 1.0 / b.r1
                a = np.array([[-g / b.c2, g / b.c2, 0.0, 0.0],
                              [g / b.c1, -g / b.c1, 0.0, 0.0],
                              [0.0, 0.0, 0.0, 0.0],
                              [0.0, 0.0, 0.0, 0.0]])
                inputs = np.array([[0.0, 1.0 / b.c2], [1.0 / b.c1, 0.0], [0.0, 0.0], [0.0, 0.0]])
            a[2] = [wp * b.regulator_gain if regulator_on else 0.0, 0.0, -wp, 0.0]
            a[3] = [0.0, 0.0, 1.0, 0.0]

            # Exact step with constant currents: exponential of the augmented matrix
            augmented = np.zeros((6, 6))
            augmented[:4, :4] = a
            augmented[:4, 4:] = inputs
            exact = linalg.expm(augmented * duration)
            self.transitions[key] = (exact[:4, :4], exact[:4, 4:])
        return self.transitions[key]

    def _advance(self, state, inputs, duration):
        phi, gamma = self._transition(inputs["isolate"], inputs["regulator_on"], duration)
        start = state.copy()
        start[3] = 0.0
        if inputs["isolate"]:
            start[0] = start[1] + self.blocks.follower_offset
        currents = np.array([inputs["force"], 0.0 if inputs["isolate"] else self.blocks.follower_leakage])
        return phi @ start + gamma @ currents

    def _ring_frequency(self, vreg, band):
        if not self.ring_on:
            return 0.0
        return self.blocks.frequency(band, vreg / self.blocks.regulator_gain)

    def _crossings(self, start, end, duration, band):
        """Times of the ring's rising crossings in the period, and its phase advance."""
        if not self.ring_on:
            return [], 0.0
        f0 = self._ring_frequency(start[2], band)
        mean = self._ring_frequency(end[3] / duration, band)
        advance = mean * duration
        if advance <= 0:
            return [], advance

        # Phase is taken quadratic in time: starting frequency f0, total advance from the mean vreg
        a = f0 if f0 > 0 else advance / duration
        curvature = (advance - a * duration) / duration ** 2
        times = []
        target = math.floor(self.phase) + 1
        while target <= self.phase + advance:
            left = target - self.phase
            if abs(curvature) * duration > 1e-9 * a:
                root = a * a + 4 * curvature * left
                time = (-a + math.sqrt(max(root, 0.0))) / (2 * curvature)
            else:
                time = left / a
            times.append(min(max(time, 0.0), duration))
            target += 1
        return times, advance

    def _divide(self, crossings, controls, duration, release):
        """Divider output edges in the period, those carried past its end, and the counter."""
        b = self.blocks
        if controls["div_rst"]:
            return [], [], None, None
        count, first = self.count, self.first_crossing
        if release is not None:
            count, first = None, release
        edges = [time for time in self.carried if time < duration]
        carried = [time - duration for time in self.carried if time >= duration]
        divide = controls["ndiv"]
        for time in crossings:
            # The first crossing after the release is counted as crossing zero
            if first is not None:
                if time < first:
                    continue
                first = None
                count = divide + b.release_cycles
                continue
            if count is None:
                continue
            count -= 1
            if count <= 0:
                edge = time + b.divider_delay
                if edge < duration:
                    edges.append(edge)
                else:
                    carried.append(edge - duration)
                count = divide
        if first is not None:
            first -= duration
        return sorted(edges), carried, count, first

    def _pfd(self, edges, controls, duration, release=None):
        """Time up and dn are high in the period, and the PFD's state at its end."""
        if controls["pfd_rst"]:
            return 0.0, 0.0, 0
        b = self.blocks
        events = [(time, "div") for time in edges]
        reference = b.divider_delay - b.pfd_offset

        # A PFD released after this edge misses the reference edge that came before its release
        if controls["en_ref"] and (release is None or reference > release):
            events.append((reference, "ref"))
        events.sort()
        state, since, up, dn = self.pfd_state, 0.0, 0.0, 0.0
        for time, kind in events:
            time = min(max(time, 0.0), duration)
            if state > 0:
                up += time - since
            elif state < 0:
                dn += time - since
            since = time
            if kind == "ref":
                state = 0 if state < 0 else 1
            else:
                state = 0 if state > 0 else -1
        if state > 0:
            up += duration - since
        elif state < 0:
            dn += duration - since
        return up, dn, state

    def cycle(self, controls):
        """Advance exactly one reference period from this reference edge."""
        b = self.blocks
        try:
            c = {key: int(controls[key]) for key in CONTROLS}
        except KeyError as missing:
            raise ParameterError(f"control {missing} is missing") from None
        band = c["band"]
        if not 0 <= band < BANDS:
            raise ParameterError(f"band {band} is outside 0 to {BANDS - 1}")

        # Stretch or shorten the last period by any reference step
        early = []
        if self.pending_shift and self.previous is not None:
            shift = self.pending_shift
            end = self._advance(self.state, self.previous, shift)
            if shift > 0:
                crossings, advance = self._crossings(self.state, end, shift, self.band)
                edges, self.carried, self.count, self.first_crossing = self._divide(
                    crossings, self.previous["controls"], shift, None)
                early = [0.0 for _ in edges]
            else:
                advance = self._ring_frequency(self.state[2], self.band) * shift
                self.carried = [time - shift for time in self.carried]
            self.phase += advance
            self.state = end
        self.pending_shift = 0.0
        self.band = band
        duration = b.period

        # Bias, regulator and ring
        self.ring_on = bool(c["en_bias"] and c["en_reg"])
        regulator_on = bool(c["en_reg"])
        itotal = b.loop_current(c["itrim"], c["boost"]) if c["en_bias"] else 0.0
        share = b.share(self.handover, itotal)
        iss, ipfd = (1 - share) * itotal, share * itotal
        vctrl, c1 = float(self.state[0]), float(self.state[1])
        frequency = self._ring_frequency(self.state[2], band)

        # Sample the ring at this edge
        error = math.nan
        if self.ring_on and frequency > 0:
            error = (round(self.phase) - self.phase) / frequency
        sampling = self.ring_on and c["en_ref"] and not c["hold"]
        charge = 0.0
        if sampling and not math.isnan(error):
            charge += iss / b.sampler_iss * b.sampler_charge_at(error, 1 / frequency)

        # Compare c1 with the DAC
        if c["cmp_clk"]:
            code = 0 if c["dac_rst"] else c["dac"]
            window = c["window"] if 0 <= c["window"] < 8 else 0
            noise = b.comparator_noise * self.random.standard_normal() if b.comparator_noise else 0.0
            self.cmp = int(c1 + b.comparator_offset + noise > b.dac_voltage(code, window))

        # Restore current onto c1
        force = b.c1_leakage if c["isolate"] else 0.0
        if c["en_bias"]:
            force += b.force_up[1 if c["coarse"] else 0] * c["force_up"]
            force -= b.force_dn[1 if c["coarse"] else 0] * c["force_dn"]
        inputs = {"isolate": bool(c["isolate"]), "regulator_on": regulator_on, "force": force,
                  "controls": c}

        # Release the divider after this edge
        release = None
        if not c["div_rst"] and (self.previous is None or self.previous["controls"]["div_rst"]):
            release = RELEASE_DELAY
            self.carried = []

        pfd_release = None
        if not c["pfd_rst"] and (self.previous is None or self.previous["controls"]["pfd_rst"]):
            pfd_release = RELEASE_DELAY
            self.pfd_state = 0

        # First pass: sampling charge only, to place the divider's edges
        up_ratio = b.pump_ratio("up", c["ndiv"], vctrl) if c["ndiv"] in b.pump_up else 0.0
        dn_ratio = b.pump_ratio("dn", c["ndiv"], vctrl) if c["ndiv"] in b.pump_dn else 0.0
        pfd_charge = 0.0
        for _ in range(2):
            start = self.state.copy()
            start[0] += (charge + pfd_charge) / b.c2
            end = self._advance(start, inputs, duration)
            crossings, advance = self._crossings(start, end, duration, band)
            edges, carried, count, first = self._divide(crossings, c, duration, release)
            up, dn, pfd_state = self._pfd(early + edges, c, duration, pfd_release)
            if c["hold"] or not c["en_bias"]:
                pfd_charge = 0.0
            else:
                pfd_charge = ipfd * (up_ratio * up - dn_ratio * dn)

        # Commit the period
        self.state = end
        self.phase += advance
        self.carried, self.count, self.first_crossing, self.pfd_state = carried, count, first, pfd_state
        decay = math.exp(-duration / b.handover_time_constant(up + dn, itotal))
        self.handover = self.handover * decay + (up + dn) * (1 - decay)
        self.pe_large = int(self.handover > b.pe_large_threshold(itotal, self.pe_large))
        self.previous = inputs

        closed = sampling and not c["div_rst"]
        return Observation(
            div_edges=tuple(early + edges),
            pe_large=self.pe_large,
            cmp=self.cmp,
            phase_error=error if closed else math.nan,
            vctrl=float(self.state[0]),
            c1=float(self.state[1]),
            frequency=frequency)

    def idle(self, seconds):
        """Advance a parked loop by seconds at once, with the last period's controls held.

        The ring, divider, PFD and comparator must be off, so that nothing but the filter, the
        regulator and the handover's integrator moves. Each moves exactly as it would over the
        same time in single periods.
        """
        b = self.blocks
        seconds = float(seconds)
        if not math.isfinite(seconds) or seconds < 0:
            raise ParameterError(f"an idle time of {seconds:g} s is not credible")
        if self.previous is None:
            raise ParameterError("the loop has run no period to hold")
        c = self.previous["controls"]
        if self.ring_on or not (c["div_rst"] and c["pfd_rst"]) or c["cmp_clk"]:
            raise ParameterError("only a loop with its ring, divider, PFD and comparator off can idle")
        if seconds == 0:
            return
        self.state = self._advance(self.state, self.previous, seconds)
        itotal = b.loop_current(c["itrim"], c["boost"]) if c["en_bias"] else 0.0
        self.handover *= math.exp(-seconds / b.handover_time_constant(0.0, itotal))
        self.pe_large = int(self.handover > b.pe_large_threshold(itotal, self.pe_large))

    def preset(self, band, divide, itrim=4, error=0.0):
        """Place the loop at its lock point with a given phase error, divider running."""
        b = self.blocks
        target = divide * b.reference_hz
        vctrl = b.lock_voltage(band, target)
        if vctrl is None:
            raise ParameterError(f"band {band} cannot reach {target / 1e9:g} GHz in the control range")
        self.state = np.array([vctrl, vctrl, vctrl * b.regulator_gain, 0.0])
        self.ring_on = True
        self.band = band
        self.phase = -error * target

        # The crossing nearest this edge is the one the divider counts
        self.first_crossing = None
        if error > 0:
            self.count, self.carried = 1, []
        else:
            self.count = divide
            self.carried = [error + b.divider_delay] if error + b.divider_delay >= 0 else []
        self.pfd_state = 0
        self.handover = abs(error + b.pfd_offset)
        self.pe_large = int(self.handover > b.pe_large_threshold(b.loop_current(itrim)))
        controls = locked_controls(band, divide, itrim)
        self.previous = {"isolate": False, "regulator_on": True, "force": 0.0, "controls": controls}
        return controls


def locked_controls(band, divide, itrim, boost=0):
    """The logic's outputs while locked."""
    controls = dict.fromkeys(CONTROLS, 0)
    controls.update(band=band, ndiv=divide, itrim=itrim, boost=boost, en_bias=1, en_reg=1, en_ref=1,
                    en_out=1)
    return controls


# Linear loop
def detector_gain(blocks, band, divide, itrim, error=None, boost=0, itotal=None):
    """Charge per second of phase error of both paths together, linearised at an error (s).

    itotal, where given, replaces the trim code's current.
    """
    b = blocks
    target = divide * b.reference_hz
    vctrl = b.lock_voltage(band, target)
    if vctrl is None:
        raise ParameterError(f"band {band} has no lock point for N = {divide}")
    error = b.sampler_offset if error is None else error
    itotal = b.loop_current(itrim, boost) if itotal is None else itotal * (b.boost_factor if boost else 1.0)
    share = b.share(error + b.pfd_offset, itotal)
    iss, ipfd = (1 - share) * itotal, share * itotal
    sampling = iss / b.sampler_iss * b.sampler_slope(error)
    pfd_error = error + b.pfd_offset
    side = "up" if pfd_error >= 0 else "dn"
    pfd = ipfd * b.pump_ratio(side, divide, vctrl)
    return sampling + pfd, {"vctrl": vctrl, "kvco": b.kvco(band, vctrl), "share": share,
                            "sampling": sampling, "pfd": pfd}


def gain_ratio(blocks, band, divide):
    """Sampling over PFD path gain per unit of steered current, at the lock point."""
    b = blocks
    vctrl = b.lock_voltage(band, divide * b.reference_hz)
    if vctrl is None:
        raise ParameterError(f"band {band} has no lock point for N = {divide}")
    sampling = b.sampler_slope(b.sampler_offset) / b.sampler_iss
    pfd = 0.5 * (b.pump_ratio("up", divide, vctrl) + b.pump_ratio("dn", divide, vctrl))
    return sampling / pfd


def open_loop(gain, kvco, divide_frequency, r1, c1, c2, regulator_pole=None, delay=0.0,
              reference_period=PERIOD):
    """Open-loop phase transfer L(f) as a function of frequency in Hz.

    gain is the detector's charge per second of error, kvco the ring's Hz/V from vctrl and
    divide_frequency the output frequency. Delay is the sampling delay in seconds.
    """
    def transfer(frequency):
        s = 2j * math.pi * np.asarray(frequency, dtype=float)
        impedance = (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * c1 * c2 / (c1 + c2)))
        regulator = 1.0 if regulator_pole is None else 1 / (1 + s / (2 * math.pi * regulator_pole))
        oscillator = kvco / divide_frequency / s
        return gain / reference_period * impedance * regulator * oscillator * np.exp(-s * delay)
    return transfer


def model_open_loop(blocks, band, divide, itrim, error=None, boost=0, itotal=None):
    b = blocks
    gain, point = detector_gain(b, band, divide, itrim, error, boost, itotal)
    return open_loop(gain, point["kvco"], divide * b.reference_hz, b.r1, b.c1, b.c2,
                     b.regulator_pole, 0.5 * b.period, b.period), point


FREQUENCIES = np.geomspace(1e4, 1e9, 4000)


def crossover(transfer, frequencies=FREQUENCIES):
    magnitude = np.abs(transfer(frequencies))
    below = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if not below.size:
        raise ParameterError("the open loop does not cross unity gain in 10 kHz to 1 GHz")
    index = below[0]
    low, high = frequencies[index], frequencies[index + 1]
    for _ in range(60):
        middle = math.sqrt(low * high)
        if abs(transfer(middle)) >= 1:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def phase_margin(transfer, frequencies=FREQUENCIES):
    """Phase margin in degrees at the first unity-gain crossing, the phase unwrapped from 10 kHz."""
    at = crossover(transfer, frequencies)
    grid = np.append(frequencies[frequencies < at], at)
    phase = np.unwrap(np.angle(transfer(grid)))
    phase -= 2 * math.pi * round((phase[0] + math.pi) / (2 * math.pi))
    return 180.0 + math.degrees(phase[-1])


def bandwidth(transfer, frequencies=FREQUENCIES):
    """Closed-loop -3 dB frequency of L/(1 + L) in Hz, the last fall through -3 dB."""
    loop = transfer(frequencies)
    closed = np.abs(loop / (1 + loop))
    limit = 1 / math.sqrt(2)
    above = np.flatnonzero(closed >= limit)
    if not above.size or above[-1] == closed.size - 1:
        raise ParameterError("the closed loop has no -3 dB point in 10 kHz to 1 GHz")
    index = above[-1]
    low, high = frequencies[index], frequencies[index + 1]
    for _ in range(60):
        middle = math.sqrt(low * high)
        value = transfer(middle)
        if abs(value / (1 + value)) >= limit:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def error_sweep(blocks, count=17, span=80e-12):
    """Phase errors at the sampler through the handover, both signs, around the sampler's zero."""
    return blocks.sampler_offset + np.linspace(-span, span, count)


def dynamics(blocks, band, divide, itrim):
    """Bandwidth in lock, and the worst phase margin over the handover and the boosted current."""
    b = blocks
    transfer, point = model_open_loop(b, band, divide, itrim)
    result = {"bandwidth": bandwidth(transfer), "crossover": crossover(transfer),
              "kvco": point["kvco"], "vctrl": point["vctrl"]}
    margins = []
    for boost in (0, 1):
        for error in error_sweep(b):
            gain, _ = detector_gain(b, band, divide, itrim, error, boost)
            if gain <= 0:
                margins.append((-180.0, error, boost))
                continue
            sweep, _ = model_open_loop(b, band, divide, itrim, error, boost)
            margins.append((phase_margin(sweep), error, boost))
    worst = min(margins)
    result.update(phase_margin=worst[0], worst_error=worst[1], worst_boost=worst[2])
    return result


def choose_itrim(corners, band, divide, target=(7e6, 10e6), limits=(5e6, 12e6)):
    """The itrim code whose bandwidth at every given corner lies nearest the target window.

    corners is a list of Blocks. Returns the code and the bandwidth at each corner.
    """
    best = None
    for code in range(ITRIM_CODES):
        widths = [bandwidth(model_open_loop(b, band, divide, code)[0]) for b in corners]
        low, high = min(widths), max(widths)
        outside = max(limits[0] - low, 0.0) + max(high - limits[1], 0.0)
        off_target = max(target[0] - low, 0.0) + max(high - target[1], 0.0)
        centre = abs(math.log(math.sqrt(low * high) / math.sqrt(target[0] * target[1])))
        score = (outside, off_target, centre)
        if best is None or score < best[0]:
            best = (score, code, widths)
    return best[1], best[2]


def itrim_table(corners):
    """itrim by band and N, and the bandwidths it gives.

    An entry is chosen over the corners where band search can keep that band for that N. Where no
    corner can, it is chosen over the corners where a neighbouring band can be kept and this one's
    lock point lies inside the control range, because a small shift of the tuning curves moves the
    search's bracket by one band.
    """
    table, widths = {}, {}
    for band in range(BANDS):
        for divide in DIVIDES:
            target = divide * corners[0].reference_hz
            found = [b for b in corners if band in b.choosable(divide)]
            if not found:
                found = [b for b in corners if b.lock_voltage(band, target) is not None
                         and {band - 1, band + 1} & set(b.choosable(divide))]
            if not found:
                continue
            code, width = choose_itrim(found, band, divide)
            table[band, divide] = code
            widths[band, divide] = dict(zip([b.corner for b in found], width))
    return table, widths


def current_for_bandwidth(blocks, band, divide, target):
    """Loop current in A that gives a closed-loop bandwidth of target Hz, by bisection."""
    low, high = 0.5e-6, 500e-6
    for _ in range(50):
        middle = math.sqrt(low * high)
        if bandwidth(model_open_loop(blocks, band, divide, 0, itotal=middle)[0]) < target:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def nominal_check(corners, target=(7e6, 10e6)):
    """Each corner's needed loop current for the target window, as a fraction of its own nominal.

    The nominal is the middle of the trim's span (codes 0 and 7 are 0.5 and 1.5 of it).
    """
    found = []
    for b in corners:
        nominal = 0.5 * (b.itotal[0] + b.itotal[-1])
        for divide in DIVIDES:
            for band in b.choosable(divide):
                low = current_for_bandwidth(b, band, divide, target[0]) / nominal
                high = current_for_bandwidth(b, band, divide, target[1]) / nominal
                found.append((b.corner, band, divide, low, high, nominal))
    return found


def itrim_verilog(table, default=4, generator="hyarin/model.py (make itrim-table)", sources=()):
    """SystemVerilog include holding the itrim table as a case function."""
    lines = [f"// Generated by {generator}; do not edit.",
             f"// From the measured blocks: {', '.join(str(path) for path in sources) or 'none'}.",
             "// Each entry is the code whose closed-loop bandwidth lies nearest 7 to 10 MHz at every",
             "// corner where band search can keep that band for that N.",
             "// Where no corner's band search keeps the band, the corners that keep a neighbouring band",
             f"// are used; entries with no such corner are {default}.",
             "function automatic logic [2:0] itrim_lookup(input logic [3:0] band, input logic [4:0] ndiv);",
             "  case ({band, ndiv})"]
    for band in range(BANDS):
        for divide in DIVIDES:
            code = table.get((band, divide), default)
            lines.append(f"    {{4'd{band}, 5'd{divide}}}: itrim_lookup = 3'd{code};")
    lines += [f"    default: itrim_lookup = 3'd{default};", "  endcase", "endfunction", ""]
    return "\n".join(lines)


# Jitter
def integrate_jitter(frequencies, phase_psd, carrier_hz, band=JITTER_BAND):
    """rms jitter in seconds of a one-sided phase PSD (rad^2/Hz) integrated over band."""
    f = np.asarray(frequencies, dtype=float)
    s = np.asarray(phase_psd, dtype=float)
    if f.ndim != 1 or f.size < 2 or f.size != s.size:
        raise ParameterError("frequencies and phase_psd must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s))):
        raise ParameterError("phase noise holds a value that is not finite")
    if np.any(np.diff(f) <= 0) or np.any(s < 0):
        raise ParameterError("frequencies must rise and the PSD must not be negative")
    if f[0] > band[0] * (1 + 1e-9) or f[-1] < band[1] * (1 - 1e-9):
        raise ParameterError("the PSD does not cover the integration band")
    grid = np.geomspace(band[0], band[1], 2001)
    values = np.exp(np.interp(np.log(grid), np.log(f), np.log(np.maximum(s, 1e-300))))
    variance = np.trapezoid(values, grid)
    return math.sqrt(variance) / (2 * math.pi * carrier_hz)


def noise_transfers(blocks, band, divide, itrim, frequencies):
    """Transfers to the output's time error (s) from each kind of noise source."""
    b = blocks
    transfer, point = model_open_loop(b, band, divide, itrim)
    f = np.asarray(frequencies, dtype=float)
    s = 2j * math.pi * f
    loop = transfer(f)
    sensitivity = 1 / (1 + loop)
    carrier = divide * b.reference_hz
    regulator = 1 / (1 + s / (2 * math.pi * b.regulator_pole))
    oscillator = point["kvco"] / carrier / s
    impedance = (1 + s * b.r1 * b.c1) / (s * (b.c1 + b.c2) * (1 + s * b.r1 * b.c1 * b.c2 / (b.c1 + b.c2)))
    resistor = b.c1 / (b.c1 + b.c2 + s * b.r1 * b.c1 * b.c2)
    kvco_vreg = point["kvco"] / b.regulator_gain
    return {
        "time": loop * sensitivity,                            # reference-side time noise
        "current": impedance * regulator * oscillator * sensitivity,  # current on vctrl, A
        "vreg": (kvco_vreg / carrier / s) * sensitivity,       # voltage on vreg
        "resistor": resistor * regulator * oscillator * sensitivity,  # series voltage of R1
        "ring": sensitivity,                                   # free-running output time noise
    }, point


def jitter(blocks, band, divide, itrim, sources, temperature, frequencies=None):
    """Integrated jitter in seconds, total and by source.

    sources maps a name to (kind, frequencies, psd), where kind is "time" (s^2/Hz at the sampler),
    "current" (A^2/Hz on vctrl), "vreg" (V^2/Hz on vreg) or "phase" (free-running ring, rad^2/Hz).
    The filter resistor's 4kTR1 is added here.
    """
    b = blocks
    f = np.geomspace(JITTER_BAND[0], JITTER_BAND[1], 801) if frequencies is None else frequencies
    transfers, _ = noise_transfers(b, band, divide, itrim, f)
    carrier = divide * b.reference_hz
    kelvin = temperature + 273.15
    spectra = {"resistor": (np.abs(transfers["resistor"]) ** 2 * 4 * BOLTZMANN * kelvin * b.r1)
               * (2 * math.pi * carrier) ** 2}
    for name, (kind, source_f, psd) in sources.items():
        level = np.exp(np.interp(np.log(f), np.log(source_f), np.log(np.maximum(psd, 1e-300))))
        if kind == "phase":
            spectra[name] = level * np.abs(transfers["ring"]) ** 2
        elif kind in ("time", "current", "vreg"):
            spectra[name] = level * np.abs(transfers[kind]) ** 2 * (2 * math.pi * carrier) ** 2
        else:
            raise ParameterError(f"noise source {name} has an unknown kind {kind!r}")
    shares = {name: integrate_jitter(f, spectrum, carrier) for name, spectrum in spectra.items()}
    total = math.sqrt(sum(value ** 2 for value in shares.values()))
    return total, shares, (f, spectra)


# Phase step
def step_trajectory(blocks, band, divide, itrim, step=50e-12, duration=150e-9, settle=100):
    """Phase error at each sampling instant after a reference step, from the time-domain model.

    Returns the sampling times (s after the step) and the errors relative to the settled error.
    """
    loop = Loop(blocks, seed=1)
    controls = loop.preset(band, divide, itrim, blocks.sampler_offset)
    for _ in range(settle):
        loop.cycle(controls)
    settled = loop.cycle(controls).phase_error
    loop.step_reference(step)
    times, errors = [], []
    for index in range(int(round(duration / blocks.period)) + 1):
        observation = loop.cycle(controls)
        times.append(index * blocks.period)
        errors.append(observation.phase_error - settled)
    return np.array(times), np.array(errors)


def slow_pole(blocks, band, divide, itrim):
    """Time constant and angular frequency of the closed loop's slowest pole in lock.

    The slowest pole lies near the filter's zero, and at some corners pairs with the main poles
    (angular frequency above 0). The characteristic polynomial drops the sampling delay, which
    moves a pole near 2 MHz by well under 1 %: s^2 (1 + s tp)(1 + s / wr) + K (1 + s tz) = 0.
    """
    b = blocks
    gain, point = detector_gain(b, band, divide, itrim)
    total = b.c1 + b.c2
    zero, pole = b.r1 * b.c1, b.r1 * b.c1 * b.c2 / total
    regulator = 1 / (2 * math.pi * b.regulator_pole)
    k = gain / b.period * point["kvco"] / (divide * b.reference_hz) / total
    roots = np.roots([pole * regulator, pole + regulator, 1.0, k * zero, k])
    if np.any(roots.real >= 0):
        raise ParameterError("the closed loop has a pole in the right half plane")
    slowest = roots[np.argmax(roots.real)]
    return -1 / slowest.real, abs(slowest.imag)


def step_from_state(blocks, band, divide, itrim, history, c1_offset, step=50e-12, duration=150e-9):
    """Phase error after a reference step, the model started from another loop's state at the step.

    history is that loop's phase error at each sampling instant up to the step (s), which sets the
    model's error and its handover integrator; c1_offset is c1 less vctrl there. Returns the sampling
    times (s after the step) and the errors, not relative to any settled value.
    """
    b = blocks
    history = np.asarray(history, dtype=float)
    if history.size < 1 or not np.all(np.isfinite(history)):
        raise ParameterError("the state's error history is empty or not finite")
    loop = Loop(blocks, seed=1)
    controls = loop.preset(band, divide, itrim, float(history[-1]))
    loop.state[1] = loop.state[0] + float(c1_offset)

    # Handover integrator from the PFD's errors before the step
    decay = math.exp(-b.period / b.handover_tau)
    handover = 0.0
    for error in history:
        handover = handover * decay + abs(error + b.pfd_offset) * (1 - decay)
    loop.handover = handover

    loop.step_reference(step)
    times, errors = [], []
    for index in range(int(round(duration / b.period)) + 1):
        observation = loop.cycle(controls)
        times.append(index * b.period)
        errors.append(observation.phase_error)
    return np.array(times), np.array(errors)


def model_error_pct(model_times, model_errors, spice_times, spice_errors, step, window=150e-9):
    """Larger of the time-constant error and the largest trajectory difference, in % of the step."""
    step = float(step)
    if not math.isfinite(step) or step == 0:
        raise ParameterError("step must be finite and not zero")
    curves = []
    for name, times, errors in (("model", model_times, model_errors), ("spice", spice_times, spice_errors)):
        t = np.asarray(times, dtype=float)
        e = np.asarray(errors, dtype=float)
        if t.ndim != 1 or t.size < 5 or t.size != e.size:
            raise ParameterError(f"{name} trajectory needs equal times and errors, at least 5")
        if not (np.all(np.isfinite(t)) and np.all(np.isfinite(e))):
            raise ParameterError(f"{name} trajectory holds a value that is not finite")
        if np.any(np.diff(t) <= 0):
            raise ParameterError(f"{name} times must increase strictly")
        curves.append((t, e))
    (tm, em), (ts, es) = curves
    end = min(window, tm[-1], ts[-1])
    if end < 0.5 * window:
        raise ParameterError("trajectories cover less than half the comparison window")

    # Fit both with one exponential: the overshoot of a type-II step is its slow pole, and a
    # damped-sine fit trades its decay against its phase on so short a window.
    spice_fit = measure.settling(ts[ts <= end], es[ts <= end], kind="exponential")
    model_fit = measure.settling(tm[tm <= end], em[tm <= end], kind="exponential")
    tau_error = abs(model_fit.time_constant / spice_fit.time_constant - 1)

    # Largest difference on the transistor run's sampling instants, each about its own settled error
    inside = (ts >= max(tm[0], 0.0)) & (ts <= end)
    model_at = np.interp(ts[inside], tm, em) - model_fit.final
    difference = np.max(np.abs(model_at - (es[inside] - spice_fit.final)))
    return 100.0 * max(tau_error, difference / abs(step))


def main():
    import argparse

    parser = argparse.ArgumentParser(description="Write the itrim table from the measured blocks of the corners")
    parser.add_argument("blocks", nargs="+", help="blocks_CORNER.json of each corner")
    parser.add_argument("--output", required=True)
    arguments = parser.parse_args()
    corners = [Blocks.load(path) for path in arguments.blocks]
    table, widths = itrim_table(corners)

    # Report each entry with its bandwidth at every corner it was chosen for
    outside = 0
    for (band, divide), code in sorted(table.items()):
        found = widths[band, divide]
        miss = any(not 5e6 <= value <= 12e6 for value in found.values())
        outside += miss
        print(f"band {band:2d} N {divide}: itrim {code}, " +
              ", ".join(f"{corner} {value / 1e6:.2f} MHz" for corner, value in found.items()) +
              ("  outside 5 to 12 MHz" if miss else ""))
    print(f"{len(table)} entries chosen at some corner, {outside} with a bandwidth outside 5 to 12 MHz")
    # Compare the currents the window needs with the trim's span
    needed = nominal_check(corners)
    least = max(row[3] for row in needed)
    most = min(row[4] for row in needed)
    for corner in sorted({row[0] for row in needed}):
        rows = [row for row in needed if row[0] == corner]
        print(f"{corner}: 7 to 10 MHz needs {min(r[3] for r in rows):.2f} to {max(r[4] for r in rows):.2f} "
              f"of the nominal {rows[0][5] * 1e6:.2f} uA")
    print(f"a single code for every case would need at least {least:.2f} of nominal for 7 MHz and at most "
          f"{most:.2f} for 10 MHz; the trim spans 0.5 to 1.5")
    sources = [Path(path).name for path in arguments.blocks]
    Path(arguments.output).write_text(itrim_verilog(table, sources=sources))
    print(f"wrote {arguments.output}")


if __name__ == "__main__":
    main()
