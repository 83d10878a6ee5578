"""Loop parameters of one corner, as the blocks bench measures them."""

import bisect
import json
import math
from dataclasses import dataclass
from pathlib import Path

from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

BANDS = tuple(range(8))

TOP_FIELDS = ("corner", "source", "run", "vdd", "temp", "reference_hz", "divide", "tuning", "pump",
              "r_ohm", "c1_f", "c2_f", "vctrl_load_f", "divider_delay_s", "reset_pulse_s", "sample_delay_s",
              "vmid_drop_v", "vmid_drive_a", "cal_switch_ohm", "replica_pole_hz", "df_dvdd_hz_per_v")
OPTIONAL_FIELDS = ("noise", "note", "generated_by")
NOISE_FIELDS = ("ring_l1m_dbc", "ring_flicker_corner_hz", "pump_a2_per_hz", "pump_flicker_corner_hz",
                "pump_duty", "resistor_v2_per_hz", "bias_v2_per_hz", "bias_flicker_corner_hz")

# sign rule of each number: "+" above zero, "0+" zero or above, "any" any finite value
SIGNS = {
    "vdd": "+", "temp": "any", "reference_hz": "+", "divide": "+",
    "r_ohm": "+", "c1_f": "+", "c2_f": "+", "vctrl_load_f": "0+",
    "divider_delay_s": "0+", "reset_pulse_s": "+", "sample_delay_s": "+",
    "vmid_drop_v": "+", "vmid_drive_a": "+", "replica_pole_hz": "+", "df_dvdd_hz_per_v": "any",
    "ring_l1m_dbc": "any", "ring_flicker_corner_hz": "0+", "pump_a2_per_hz": "0+",
    "pump_flicker_corner_hz": "0+", "pump_duty": "0+", "resistor_v2_per_hz": "0+",
    "bias_v2_per_hz": "0+", "bias_flicker_corner_hz": "0+",
}


def _number(value, name, sign="any"):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{name}: expected a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name}: {value} is not finite")
    if sign == "+" and not value > 0:
        raise ValueError(f"{name}: {value} must be above zero")
    if sign == "0+" and value < 0:
        raise ValueError(f"{name}: {value} must not be negative")
    return value


def _field(data, key, where=""):
    if key not in data:
        raise ValueError(f"missing field {where}{key}")
    return data[key]


def _per_band(data, name):
    if not isinstance(data, dict):
        raise ValueError(f"{name}: expected an object keyed by band")
    keys = {str(band) for band in BANDS}
    extra = set(map(str, data)) - keys
    if extra:
        raise ValueError(f"{name}: unknown bands {sorted(extra)}")
    for band in BANDS:
        if str(band) not in data and band not in data:
            raise ValueError(f"missing field {name}.{band}")
    return {band: data[str(band)] if str(band) in data else data[band] for band in BANDS}


def _increasing(values, name):
    if len(values) < 2:
        raise ValueError(f"{name}: need at least two points, got {len(values)}")
    if any(b <= a for a, b in zip(values, values[1:])):
        raise ValueError(f"{name}: drops are not strictly increasing")


class Curve:
    """Monotone cubic through the table, straight on beyond its two ends."""

    def __init__(self, x, y):
        self.x = [float(v) for v in x]
        self.y = [float(v) for v in y]
        self.slope = [float(v) for v in PchipInterpolator(self.x, self.y).derivative()(self.x)]

    def __call__(self, x):
        xs, ys, ds = self.x, self.y, self.slope
        if x <= xs[0]:
            return ys[0] + ds[0] * (x - xs[0])
        if x >= xs[-1]:
            return ys[-1] + ds[-1] * (x - xs[-1])
        k = bisect.bisect_right(xs, x) - 1
        h = xs[k + 1] - xs[k]
        t = (x - xs[k]) / h
        t2 = t * t
        t3 = t2 * t
        return ((2 * t3 - 3 * t2 + 1) * ys[k] + (t3 - 2 * t2 + t) * h * ds[k]
                + (-2 * t3 + 3 * t2) * ys[k + 1] + (t3 - t2) * h * ds[k + 1])

    def derivative(self, x):
        xs, ys, ds = self.x, self.y, self.slope
        if x <= xs[0]:
            return ds[0]
        if x >= xs[-1]:
            return ds[-1]
        k = bisect.bisect_right(xs, x) - 1
        h = xs[k + 1] - xs[k]
        t = (x - xs[k]) / h
        t2 = t * t
        return ((6 * t2 - 6 * t) * ys[k] / h + (3 * t2 - 4 * t + 1) * ds[k]
                + (-6 * t2 + 6 * t) * ys[k + 1] / h + (3 * t2 - 2 * t) * ds[k + 1])


@dataclass
class LoopParams:
    corner: str
    source: str
    run: str
    vdd: float
    temp: float
    reference_hz: float
    divide: int
    tuning: dict        # band -> [(drop, Hz), ...], drop = vdd - vctrl
    pump: dict          # {"drops": [...], "source": {band: [A, ...]}, "sink": {band: [A, ...]}}
    r_ohm: float
    c1_f: float
    c2_f: float
    vctrl_load_f: float     # pump, ring and wire on vctrl, beside the filter's C2
    divider_delay_s: float
    reset_pulse_s: float
    sample_delay_s: float
    vmid_drop_v: float
    vmid_drive_a: float
    cal_switch_ohm: dict    # {"c1": ohm, "vctrl": ohm}
    replica_pole_hz: float
    df_dvdd_hz_per_v: float
    noise: dict = None
    note: str = None
    generated_by: str = None

    def __post_init__(self):
        self._check()
        self.curves = {band: Curve(*zip(*self.tuning[band])) for band in BANDS}

    # reading and writing

    @classmethod
    def from_json(cls, source):
        """Parameters from a JSON file (path), JSON text or an already parsed dict."""
        if isinstance(source, dict):
            data = source
        else:
            text = source
            if isinstance(source, Path) or not str(source).lstrip().startswith("{"):
                try:
                    text = Path(source).read_text()
                except OSError as error:
                    raise ValueError(f"{source}: cannot read ({error.strerror or error})") from None
            try:
                data = json.loads(text)
            except json.JSONDecodeError as error:
                raise ValueError(f"not valid JSON: {error}") from None
            if not isinstance(data, dict):
                raise ValueError("the parameters must be a JSON object")

        unknown = set(data) - set(TOP_FIELDS) - set(OPTIONAL_FIELDS)
        if unknown:
            raise ValueError(f"unknown fields {sorted(unknown)}")
        values = {key: _field(data, key) for key in TOP_FIELDS}
        values["noise"] = data.get("noise")
        values["note"] = data.get("note")
        values["generated_by"] = data.get("generated_by")
        return cls(**values)

    def to_json(self, path=None):
        """JSON text of the parameters, also written to path when one is given."""
        data = {
            "corner": self.corner, "source": self.source, "run": self.run,
            "vdd": self.vdd, "temp": self.temp,
            "reference_hz": self.reference_hz, "divide": self.divide,
            "tuning": {str(band): [list(point) for point in self.tuning[band]] for band in BANDS},
            "pump": {
                "drops": list(self.pump["drops"]),
                "source": {str(band): list(self.pump["source"][band]) for band in BANDS},
                "sink": {str(band): list(self.pump["sink"][band]) for band in BANDS},
            },
            "r_ohm": self.r_ohm, "c1_f": self.c1_f, "c2_f": self.c2_f, "vctrl_load_f": self.vctrl_load_f,
            "divider_delay_s": self.divider_delay_s, "reset_pulse_s": self.reset_pulse_s,
            "sample_delay_s": self.sample_delay_s, "vmid_drop_v": self.vmid_drop_v,
            "vmid_drive_a": self.vmid_drive_a, "cal_switch_ohm": dict(self.cal_switch_ohm),
            "replica_pole_hz": self.replica_pole_hz, "df_dvdd_hz_per_v": self.df_dvdd_hz_per_v,
        }
        if self.noise is not None:
            data["noise"] = dict(self.noise)
        if self.note is not None:
            data["note"] = self.note
        if self.generated_by is not None:
            data["generated_by"] = self.generated_by
        text = json.dumps(data, indent=2) + "\n"
        if path is not None:
            Path(path).write_text(text)
        return text

    def _check(self):
        for name in ("corner", "source", "run"):
            if not isinstance(getattr(self, name), str):
                raise ValueError(f"{name}: expected text, got {getattr(self, name)!r}")
        for name, sign in SIGNS.items():
            if name not in NOISE_FIELDS:
                setattr(self, name, _number(getattr(self, name), name, sign))
        if self.divide != int(self.divide):
            raise ValueError(f"divide: {self.divide} is not a whole number")
        self.divide = int(self.divide)

        # tuning
        tuning = _per_band(self.tuning, "tuning")
        for band, points in tuning.items():
            where = f"tuning.{band}"
            if not isinstance(points, (list, tuple)):
                raise ValueError(f"{where}: expected a list of [drop, Hz] pairs")
            pairs = []
            for k, point in enumerate(points):
                if not isinstance(point, (list, tuple)) or len(point) != 2:
                    raise ValueError(f"{where}[{k}]: expected a [drop, Hz] pair, got {point!r}")
                pairs.append((_number(point[0], f"{where}[{k}] drop", "any"),
                              _number(point[1], f"{where}[{k}] frequency", "+")))
            _increasing([drop for drop, _ in pairs], where)
            tuning[band] = pairs
        self.tuning = tuning

        # pump
        if not isinstance(self.pump, dict):
            raise ValueError("pump: expected an object")
        drops = _field(self.pump, "drops", "pump.")
        if not isinstance(drops, (list, tuple)):
            raise ValueError("pump.drops: expected a list")
        drops = [_number(d, f"pump.drops[{k}]") for k, d in enumerate(drops)]
        _increasing(drops, "pump.drops")
        pump = {"drops": drops}
        for side in ("source", "sink"):
            table = _per_band(_field(self.pump, side, "pump."), f"pump.{side}")
            for band, currents in table.items():
                where = f"pump.{side}.{band}"
                if not isinstance(currents, (list, tuple)) or len(currents) != len(drops):
                    raise ValueError(f"{where}: expected {len(drops)} currents, one per drop")
                table[band] = [_number(i, f"{where}[{k}]", "+") for k, i in enumerate(currents)]
            pump[side] = table
        self.pump = pump

        # cal switches
        if not isinstance(self.cal_switch_ohm, dict):
            raise ValueError("cal_switch_ohm: expected an object")
        extra = set(self.cal_switch_ohm) - {"c1", "vctrl"}
        if extra:
            raise ValueError(f"cal_switch_ohm: unknown nodes {sorted(extra)}")
        self.cal_switch_ohm = {node: _number(_field(self.cal_switch_ohm, node, "cal_switch_ohm."),
                                             f"cal_switch_ohm.{node}", "+") for node in ("c1", "vctrl")}

        # noise
        if self.noise is not None:
            if not isinstance(self.noise, dict):
                raise ValueError("noise: expected an object")
            extra = set(self.noise) - set(NOISE_FIELDS)
            if extra:
                raise ValueError(f"noise: unknown fields {sorted(extra)}")
            self.noise = {name: _number(_field(self.noise, name, "noise."), f"noise.{name}", SIGNS[name])
                          for name in NOISE_FIELDS}
            if self.noise["pump_duty"] > 1:
                raise ValueError(f"noise.pump_duty: {self.noise['pump_duty']} is above 1")
        if self.note is not None and not isinstance(self.note, str):
            raise ValueError("note: expected text")
        if self.generated_by is not None and not isinstance(self.generated_by, str):
            raise ValueError("generated_by: expected text")

    # ring

    @property
    def target_hz(self):
        return self.reference_hz * self.divide

    @property
    def vmid(self):
        return self.vdd - self.vmid_drop_v

    def f(self, band, drop):
        """Ring frequency in a band at vdd - vctrl = drop, never below zero."""
        return max(self.curves[band](drop), 0.0)

    def kvco(self, band, drop):
        """df/dvctrl in Hz/V, negative because the ring slows as vctrl rises."""
        return -self.curves[band].derivative(drop)

    def drop_for(self, band, frequency, near=None):
        """The drop at which the band's ring runs at this frequency."""
        curve = self.curves[band]
        low, high = curve.x[0], curve.x[-1]
        if near is not None:
            low, high = min(low, near), max(high, near)
        span = high - low
        low, high = low - span, high + span
        if not (curve(low) - frequency) * (curve(high) - frequency) < 0:
            raise ValueError(f"band {band} does not reach {frequency / 1e6:.2f} MHz")
        return brentq(lambda drop: curve(drop) - frequency, low, high, xtol=1e-12)

    def nearest_band(self):
        """The band whose f(vmid) lies nearest the target, as the search keeps it."""
        return min(BANDS, key=lambda band: abs(self.f(band, self.vmid_drop_v) - self.target_hz))

    def lock_point(self, band=None):
        """(band, drop, vctrl) where the ring runs at the target frequency."""
        if band is None:
            band = self.nearest_band()
        drop = self.drop_for(band, self.target_hz, near=self.vmid_drop_v)
        return band, drop, self.vdd - drop

    # pump

    def icp(self, band, drop):
        """(source, sink) currents in A. Beyond the table the end values hold."""
        drops = self.pump["drops"]
        return (_interpolate(drops, self.pump["source"][band], drop),
                _interpolate(drops, self.pump["sink"][band], drop))


def vctrl_capacitance(p):
    """C2 and the load that the pump, ring and wire put on vctrl beside it."""
    return p.c2_f + p.vctrl_load_f


def _interpolate(xs, ys, x):
    if x <= xs[0]:
        return ys[0]
    if x >= xs[-1]:
        return ys[-1]
    k = bisect.bisect_right(xs, x) - 1
    return ys[k] + (ys[k + 1] - ys[k]) * (x - xs[k]) / (xs[k + 1] - xs[k])
