"""The loop stepped from edge to edge, with the filter solved exactly between edges."""

import bisect
import math

import numpy as np

from model.params import vctrl_capacitance


class _Network:
    """Filter and replica lag as dx/dt = A x + b, with x = (vctrl, C1 node, ring control).

    The input is b = current * (1/C2, 0, 0) + constant, where current is what the
    pump puts into vctrl and the constant holds the cal switches and vmid. A has
    real, distinct eigenvalues (one zero while the filter floats), so each step is
    done in modal form: z = V^-1 x, z' = lambda z + w.
    """

    def __init__(self, a, constant, c2):
        a = np.asarray(a, dtype=float)
        lam, vectors = np.linalg.eig(a)
        if np.any(np.abs(lam.imag) > 0) or np.linalg.cond(vectors) > 1e9:
            raise ValueError("filter network has complex or repeated modes")
        lam = lam.real
        vectors = vectors.real
        inverse = np.linalg.inv(vectors)
        scale = np.max(np.abs(lam))
        self.lam = [0.0 if abs(x) < 1e-12 * scale else float(x) for x in lam]
        self.v = vectors.tolist()
        self.vi = inverse.tolist()
        self.w_current = (inverse[:, 0] / c2).tolist()
        self.w_constant = (inverse @ np.asarray(constant, dtype=float)).tolist()

    def propagate(self, x, current, h):
        vi, v = self.vi, self.v
        z = []
        for i in range(3):
            row = vi[i]
            zi = row[0] * x[0] + row[1] * x[1] + row[2] * x[2]
            wi = current * self.w_current[i] + self.w_constant[i]
            lam = self.lam[i]
            if lam == 0.0:
                z.append(zi + wi * h)
            else:
                grow = math.expm1(lam * h)
                z.append(zi + grow * zi + grow / lam * wi)
        return (v[0][0] * z[0] + v[0][1] * z[1] + v[0][2] * z[2],
                v[1][0] * z[0] + v[1][1] * z[1] + v[1][2] * z[2],
                v[2][0] * z[0] + v[2][1] * z[1] + v[2][2] * z[2])


def _networks(p):
    """The three networks: cal open, cal closed on vmid, and the vmid driver at its limit."""
    r, c1, c2 = p.r_ohm, p.c1_f, vctrl_capacitance(p)
    pole = 2 * math.pi * p.replica_pole_hz
    # A replica pole on the filter's own mode would make A defective, so we
    # move it by a hair in that case.
    mode = 1 / (r * c1) + 1 / (r * c2)
    if abs(pole - mode) < 1e-6 * mode:
        pole *= 1 + 1e-5

    base = [[-1 / (r * c2), 1 / (r * c2), 0.0],
            [1 / (r * c1), -1 / (r * c1), 0.0],
            [pole, 0.0, -pole]]
    nets = {"open": _Network(base, (0.0, 0.0, 0.0), c2)}

    # cal switches to vmid, driver within its range
    gv, g1 = 1 / p.cal_switch_ohm["vctrl"], 1 / p.cal_switch_ohm["c1"]
    a = [row[:] for row in base]
    a[0][0] -= gv / c2
    a[1][1] -= g1 / c1
    nets["cal"] = _Network(a, (gv * p.vmid / c2, g1 * p.vmid / c1, 0.0), c2)

    # driver at its limit: its output moves so the two switch currents sum to the limit
    g = gv + g1
    for sign in (1, -1):
        a = [row[:] for row in base]
        a[0][0] += gv * (gv / g - 1) / c2
        a[0][1] += gv * g1 / g / c2
        a[1][0] += g1 * gv / g / c1
        a[1][1] += g1 * (g1 / g - 1) / c1
        limit = sign * p.vmid_drive_a / g
        nets[sign] = _Network(a, (gv * limit / c2, g1 * limit / c1, 0.0), c2)
    return nets


class Loop:
    """Detector, pump, filter, ring and divider, advanced edge by edge.

    Times are in seconds from the loop's own zero. The controls start as a
    running loop (en, cp_en and div_rstb high, cal low) when enabled is true,
    and all low otherwise. With osc_hz given, vctrl is moved to the point of
    the band's curve where the ring runs at that frequency.

    The pump and the cal switches act only while en is high, because the bias
    feeds both the pump and the vmid buffer. clamp_hz, when set, fixes the
    ring's frequency and frequency_offset is then ignored.
    """

    MAX_STEP = 4e-9

    def __init__(self, p, band, vctrl, c1_v=None, osc_hz=None, enabled=True):
        self.p = p
        self.band = int(band)
        if self.band not in p.curves:
            raise ValueError(f"band {band} is not 0 to 7")
        if osc_hz is not None:
            vctrl = p.vdd - p.drop_for(self.band, osc_hz, near=p.vdd - vctrl)
        c1_v = vctrl if c1_v is None else c1_v
        self.clamp_hz = None
        self.frequency_offset = None
        self.t = 0.0
        self.x = (float(vctrl), float(c1_v), float(vctrl))

        # ring and divider
        self.phase = 0.0
        self.edges = 0
        self.count = 0
        self.fb_pending = []

        # detector and samplers
        self.up = False
        self.dn = False
        self.reset_at = None
        self.samples = []
        self.sampled = {"ref": 1, "fb": 1}
        self.phase_ok = 0

        level = bool(enabled)
        self.en, self.cal, self.cp_en, self.div_rstb = level, False, level, level
        self.set_params(p)

    # controls

    def set_params(self, p):
        """Another corner's ring and pump, with the state kept."""
        self.p = p

        # The ring is characterised only inside the control window, so past
        # its edges the model holds the edge's frequency, and the filter
        # nodes stop at the rails as the pump's outputs do.
        self.reach = (min(p.pump["drops"]), max(p.pump["drops"]))
        self.nets = _networks(p)
        self.curve = p.curves[self.band]

    def set_controls(self, en=None, cal=None, cp_en=None, div_rstb=None, band=None):
        if en is not None:
            self.en = bool(en)
        if cal is not None:
            self.cal = bool(cal)
        if cp_en is not None:
            self.cp_en = bool(cp_en)
        if div_rstb is not None:
            self.div_rstb = bool(div_rstb)
            if not self.div_rstb:
                self.count = 0
                self.fb_pending = []
        if band is not None:
            if int(band) not in self.p.curves:
                raise ValueError(f"band {band} is not 0 to 7")
            self.band = int(band)
            self.curve = self.p.curves[self.band]

    def state(self):
        return dict(t=self.t, vctrl=self.x[0], c1_v=self.x[1], osc_phase_cycles=self.edges + self.phase,
                    osc_hz=self._frequency(self.t, self.x[2]))

    # analog

    def _frequency(self, t, v_ring):
        if not self.en:
            return 0.0
        if self.clamp_hz is not None:
            return self.clamp_hz
        low, high = self.reach
        f = self.curve(min(max(self.p.vdd - v_ring, low), high))
        if self.frequency_offset is not None:
            f += self.frequency_offset(t)
        return f if f > 0 else 0.0

    def _inputs(self):
        """Network and pump current for the step that starts now."""
        p = self.p
        current = 0.0
        if self.en and self.cp_en and (self.up or self.dn):
            source, sink = p.icp(self.band, p.vdd - self.x[0])
            current = (source if self.dn else 0.0) - (sink if self.up else 0.0)
        if not (self.en and self.cal):
            return self.nets["open"], current

        # the vmid driver is either within its range or at its limit for the whole step
        vctrl, c1_v, _ = self.x
        total = ((p.vmid - vctrl) / p.cal_switch_ohm["vctrl"]
                 + (p.vmid - c1_v) / p.cal_switch_ohm["c1"])
        if total > p.vmid_drive_a:
            return self.nets[1], current
        if total < -p.vmid_drive_a:
            return self.nets[-1], current
        return self.nets["cal"], current

    def _step(self, t_next):
        """Advance towards t_next, stopping on an oscillator edge. True on an edge."""
        net, current = self._inputs()
        t, x = self.t, self.x
        h_max = t_next - t
        if h_max > self.MAX_STEP:
            h_max, t_next = self.MAX_STEP, t + self.MAX_STEP
        f0 = self._frequency(t, x[2])
        remaining = 1.0 - self.phase
        h = min(h_max, remaining / f0) if f0 > 0 else h_max

        # Simpson's rule on the ring control's own trajectory
        end, gain, f_end = self._simpson(net, current, h, f0)
        if h == h_max and (f0 <= 0 or gain < remaining):
            self.t, self.x = t_next, self._rails(end)
            self.phase += gain
            if self.phase < 1.0:
                return False
            # a ring stalled at the start of the step gets its edge at the end
            self.phase -= 1.0
            return True

        # one Newton step on the edge time
        edge = max(h + (remaining - gain) / f_end, 0.0) if f_end > 0 else h
        if edge >= h_max:
            end, gain, _ = self._simpson(net, current, h_max, f0)
            self.t, self.x = t_next, self._rails(end)
            self.phase = min(self.phase + gain, math.nextafter(1.0, 0.0))
            return False
        self.t, self.x = t + edge, self._rails(net.propagate(x, current, edge))
        self.phase = 0.0
        return True

    def _rails(self, x):
        vdd = self.p.vdd
        if all(0.0 <= node <= vdd for node in x):
            return x
        return tuple(min(max(node, 0.0), vdd) for node in x)

    def _simpson(self, net, current, h, f0):
        mid = net.propagate(self.x, current, h / 2)
        end = net.propagate(self.x, current, h)
        f_end = self._frequency(self.t + h, end[2])
        gain = h / 6 * (f0 + 4 * self._frequency(self.t + h / 2, mid[2]) + f_end)
        return end, gain, f_end

    # events

    def _oscillator_edge(self):
        self.edges += 1
        if not self.div_rstb:
            return
        self.count += 1
        if self.count == self.p.divide:
            self.count = 0
            self.fb_pending.append(self.t + self.p.divider_delay_s)

    def _detector_edge(self, which):
        if which == "ref":
            self.up = True
        else:
            self.dn = True
        if self.up and self.dn and self.reset_at is None:
            self.reset_at = self.t + self.p.reset_pulse_s
        bisect.insort(self.samples, (self.t + self.p.sample_delay_s, which))

    def _sample(self, which, changes):
        self.sampled[which] = int(self.up or self.dn)
        level = int(self.sampled["ref"] == 0 and self.sampled["fb"] == 0)
        if level != self.phase_ok:
            self.phase_ok = level
            changes.append((self.t, level))

    def advance(self, t_end, ref_edges=()):
        """Run to t_end. Returns the fb edges and phase_ok changes in (t_now, t_end].

        ref_edges are the reference's rising edges in (t_now, t_end], ascending.
        """
        refs = [float(t) for t in ref_edges]
        if t_end < self.t:
            raise ValueError(f"t_end {t_end} is before the loop's time {self.t}")
        if any(not math.isfinite(t) for t in refs):
            raise ValueError("reference edges must be finite")
        if refs and (refs[0] <= self.t or refs[-1] > t_end):
            raise ValueError(f"reference edges must lie in ({self.t}, {t_end}]")
        if any(b <= a for a, b in zip(refs, refs[1:])):
            raise ValueError("reference edges must be strictly increasing")

        fb_edges, changes = [], []
        k = 0
        while True:
            events = [t_end]
            if k < len(refs):
                events.append(refs[k])
            if self.fb_pending:
                events.append(self.fb_pending[0])
            if self.reset_at is not None:
                events.append(self.reset_at)
            if self.samples:
                events.append(self.samples[0][0])
            t_next = min(events)

            if t_next > self.t:
                if self._step(t_next):
                    self._oscillator_edge()
                continue

            # events due now, in the order reset, reference, feedback, samplers
            if self.reset_at is not None and self.reset_at <= self.t:
                self.up = self.dn = False
                self.reset_at = None
            if k < len(refs) and refs[k] <= self.t:
                k += 1
                self._detector_edge("ref")
            if self.fb_pending and self.fb_pending[0] <= self.t:
                self.fb_pending.pop(0)
                fb_edges.append(self.t)
                self._detector_edge("fb")
            while self.samples and self.samples[0][0] <= self.t:
                self._sample(self.samples.pop(0)[1], changes)

            if self.t >= t_end and k == len(refs):
                return dict(fb_edges=fb_edges, phase_ok=changes)


def offsets(ref_edges, fb_edges, period):
    """Nearest fb edge minus each reference edge, NaN where none lies within half a period."""
    fb = np.asarray(fb_edges, dtype=float)
    result = []
    for t in ref_edges:
        if fb.size == 0:
            result.append(math.nan)
            continue
        k = int(np.argmin(np.abs(fb - t)))
        difference = fb[k] - t
        result.append(difference if abs(difference) < period / 2 else math.nan)
    return np.array(result)


def phase_step_response(p, band, vctrl, osc_hz, step_s, cycles):
    """Offsets (fb edge minus reference edge, s) at each of cycles reference edges.

    The ring starts free at osc_hz with the pump idle and the C1 node at vctrl.
    The first fb edge would come step_s after the first reference edge if the
    ring stayed free, as in the loop bench, so a positive step has the
    reference leading and the first correction speeds the ring up.
    """
    if cycles < 1:
        raise ValueError("cycles must be at least 1")
    loop = Loop(p, band, vctrl, osc_hz=osc_hz)
    free = loop.state()["osc_hz"]
    period = 1 / p.reference_hz
    first_fb = p.divide / free + p.divider_delay_s
    first_ref = first_fb - step_s
    if first_ref <= 0 or abs(step_s) >= period / 2:
        raise ValueError(f"step {step_s} s is too large for one reference period")
    refs = [first_ref + n * period for n in range(cycles)]
    fb = loop.advance(refs[-1] + period / 2, refs)["fb_edges"]
    return offsets(refs, fb, period)


def agreement_pct(model_offsets, transistor_offsets, step):
    """Largest difference over the common reference edges, in percent of the step."""
    model_offsets = np.asarray(model_offsets, dtype=float)
    transistor_offsets = np.asarray(transistor_offsets, dtype=float)
    if not (math.isfinite(step) and step != 0):
        raise ValueError(f"step {step} must be finite and non-zero")
    n = min(model_offsets.size, transistor_offsets.size)
    if n < 8:
        raise ValueError(f"only {n} common reference edges, need 8")
    difference = model_offsets[:n] - transistor_offsets[:n]
    if not np.all(np.isfinite(difference)):
        raise ValueError("offsets contain NaN or infinity")
    return float(100 * np.max(np.abs(difference)) / abs(step))
