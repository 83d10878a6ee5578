#!/usr/bin/env python3
"""Margin bench: the model's phase margin from the filter, pump and lock band alone."""

import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kowlane import lpf, measure, oscillator, pump, spice  # noqa: E402
from model import frequency as model_frequency  # noqa: E402
from model.params import Curve, LoopParams  # noqa: E402

DIVIDE = 16
REFERENCE_HZ = 31.25e6


class LockBand:
    """The part of LoopParams that the model's margin reads, for the lock band alone."""

    drop_for = LoopParams.drop_for
    kvco = LoopParams.kvco
    icp = LoopParams.icp

    def __init__(self, vdd, band, tuning, pump_rows, filter_parts):
        drops = [drop for drop, _ in tuning]
        hz = [value for _, value in tuning]
        if any(b <= a for a, b in zip(drops, drops[1:])) or any(b <= a for a, b in zip(hz, hz[1:])):
            raise measure.MeasurementError(f"band {band}: the frequency must rise with the drop, got {tuning}")

        by_drop = {round(row[1], 3): row for row in pump_rows if row[0] == band}
        missing = [drop for drop in pump.WINDOW if round(drop, 3) not in by_drop]
        if missing:
            raise measure.MeasurementError(f"band {band}: no pump current at drops {missing}")

        self.vdd = vdd
        self.band = band
        self.reference_hz = REFERENCE_HZ
        self.divide = DIVIDE
        # only C2, as the docstring of margin() says
        self.vctrl_load_f = 0.0
        self.r_ohm = filter_parts["r"]
        self.c1_f = filter_parts["c1"]
        self.c2_f = filter_parts["c2"]
        self.curves = {band: Curve(drops, hz)}
        self.pump = {
            "drops": list(pump.WINDOW),
            "source": {band: [by_drop[round(drop, 3)][2] for drop in pump.WINDOW]},
            "sink": {band: [by_drop[round(drop, 3)][3] for drop in pump.WINDOW]},
        }

    @property
    def target_hz(self):
        return self.reference_hz * self.divide

    def margin(self):
        """The model's margin at the drop where the band runs at the target.

        The replica-bias pole and the pump's and ring's load on vctrl are left out, because
        this bench measures neither. The pole sits more than 250 times above the
        crossover at every corner, and this margin read 0.1 to 0.3 degrees above the blocks
        bench's in the CI run at 6f3347f. The load, 0.4 pF at tt, takes another 1.7 degrees
        off the blocks bench's margin.
        """
        drop = self.drop_for(self.band, self.target_hz)
        result = model_frequency.margin(self, band=self.band, vctrl=self.vdd - drop, pole=False)
        return dict(result, drop=drop)


def show(name, value, digits=3):
    print(f"{name} = {value:.{digits}f}")


def main():
    env = spice.environment()
    folder = Path(env["folder"])

    # the band search runs at the vmid that the bias block gives, and the model picks its band there too
    vmid_drop = pump.vmid_drop(env, folder / "vmid_drop")
    at_vmid, _ = oscillator.tuning(env, folder / "bands", vmid_drop, drops=(vmid_drop,))
    band = oscillator.nearest_band(at_vmid, vmid_drop)
    show("vmid_drop_v", vmid_drop, 4)
    print(f"lock_band = {band}")

    table, _ = oscillator.tuning(env, folder / "tuning", vmid_drop, bands=(band,))
    currents = pump.currents(env, folder / "pump", vmid_drop, codes=(band,))
    filter_parts = lpf.filter_parts(env, folder / "filter", vmid_drop)

    point = LockBand(env["vdd"], band, table[band], currents["rows"], filter_parts)
    result = point.margin()
    show("lock_drop_v", result["drop"], 4)
    show("kvco_lock_mhz_per_v", point.kvco(band, result["drop"]) / 1e6, 1)
    show("icp_lock_ua", result["icp_a"] * 1e6, 2)
    show("r_kohm", filter_parts["r"] / 1e3)
    show("c1_pf", filter_parts["c1"] * 1e12, 2)
    show("c2_pf", filter_parts["c2"] * 1e12, 3)
    show("crossover_mhz", result["crossover_hz"] / 1e6, 3)
    show("phase_margin_deg", result["phase_margin_deg"], 2)

    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    show("margin_cpu_s", sum(u.ru_utime + u.ru_stime for u in used), 0)
    return 0


if __name__ == "__main__":
    sys.exit(main())
