"""Closed loop of kowlane_ctrl in Icarus around the time-domain model."""
import collections
import heapq

import cocotb
from cocotb.triggers import Event, First, Timer
from cocotb.utils import get_sim_time

from model import timedomain

PS = 1e-12
REFERENCE_PERIOD_PS = 32000

# Controls are read this long after each reference edge, once the logic's flops have settled
READ_DELAY_PS = 8000

# Chunk length while the reference is stopped, short enough to see the watchdog turn the pump off
IDLE_CHUNK_PS = 32000


def bit(signal):
    value = signal.value
    return int(value) if value.is_resolvable else None


class Harness:
    def __init__(self, dut, params, clamp_hz=None, frequency_offset=None, fb_lead_s=None):
        self.dut = dut
        self.params = params
        self.fb_lead_s = fb_lead_s
        self.clamp_hz = clamp_hz
        self.loop = timedomain.Loop(params, band=0, vctrl=params.vmid, enabled=False)
        self.loop.clamp_hz = clamp_hz
        self.loop.frequency_offset = frequency_offset

        self.origin_ps = 0
        self.reference_running = True
        self.reference_high = False
        self.next_reference_ps = None
        self.events = []
        self.sequence = 0
        self.last_fb_ps = None
        self.fb_rises = collections.deque(maxlen=4)
        self.lead_set = False
        self.lead_ps = None
        self.phase_ok_highs = []

        self.controls = {}
        self.unknown_reads = 0
        self.transitions = {"locked": [], "cal": [], "cp_en": [], "band": []}
        self.release_ps = None
        self.lead_samples = []
        self.watches = []
        self.chunks = 0
        self.task = None

    # time

    def now_ps(self):
        return int(get_sim_time("ps"))

    def now_s(self):
        return (self.now_ps() - self.origin_ps) * PS

    def model_time(self, t_ps):
        return (t_ps - self.origin_ps) * PS

    def sim_time(self, t_s):
        return int(round(t_s / PS)) + self.origin_ps

    # start and reset

    async def start(self, reset_cycles=8):
        dut = self.dut
        dut.rst_n.value = 0
        dut.fb.value = 0
        dut.phase_ok.value = 0
        dut.ref_clk.value = 0
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0

        # line the reference up on its own grid, well clear of the present instant
        now = self.now_ps()
        self.origin_ps = now
        self.next_reference_ps = now + REFERENCE_PERIOD_PS
        await Timer(1000, unit="ps")
        self.task = cocotb.start_soon(self._run())

        await self.wait_chunks(reset_cycles)
        dut.rst_n.value = 1
        self.release_ps = self.now_ps()

    def stop(self):
        if self.task is not None:
            self.task.cancel()
            self.task = None

    # reference control

    def stop_reference(self):
        self.reference_running = False

    def start_reference(self):
        if not self.reference_running:
            self.reference_running = True
            self.next_reference_ps = self.now_ps() + REFERENCE_PERIOD_PS

    def set_params(self, params):
        self.params = params
        self.loop.set_params(params)

    # waiting

    async def wait_chunks(self, count):
        target = self.chunks + count
        await self.wait_until(lambda: self.chunks >= target, None)

    async def wait_until(self, predicate, limit_s):
        """Waits until predicate() holds after a chunk, or limit_s passes. Returns whether it held."""
        if predicate():
            return True
        event = Event()
        self.watches.append((predicate, event))
        if limit_s is None:
            await event.wait()
        else:
            await First(event.wait(), Timer(int(round(limit_s / PS)), unit="ps"))
        if (predicate, event) in self.watches:
            self.watches.remove((predicate, event))
        return predicate()

    async def wait(self, duration_s):
        await Timer(int(round(duration_s / PS)), unit="ps")

    # observation

    def locked_since_release(self):
        """Time from reset release to the first rise of locked, in seconds, or None."""
        for t_ps, value in self.transitions["locked"]:
            if value == 1 and self.release_ps is not None and t_ps >= self.release_ps:
                return (t_ps - self.release_ps) * PS
        return None

    def locked_for(self, duration_s):
        """Whether locked is high now and has been for duration_s."""
        if self.controls.get("locked") != 1 or not self.transitions["locked"]:
            return False
        return (self.now_ps() - self.transitions["locked"][-1][0]) * PS >= duration_s

    def rises(self, name, after_ps=0):
        return [t for t, v in self.transitions[name] if v and t >= after_ps]

    def falls(self, name, after_ps=0):
        return [t for t, v in self.transitions[name] if not v and t >= after_ps]

    def level(self, name):
        return self.controls.get(name)

    # the loop

    def _read_controls(self):
        dut = self.dut
        controls = {}
        for name in ("en", "cal", "cp_en", "div_rstb", "band", "locked"):
            value = bit(getattr(dut, name))
            if value is None:
                self.unknown_reads += 1
                value = 0
            controls[name] = value
        now = self.now_ps()
        for name in self.transitions:
            if self.controls.get(name) != controls[name]:
                self.transitions[name].append((now, controls[name]))
        self.controls = controls
        return controls

    def _push(self, t_ps, signal, value):
        self.sequence += 1
        heapq.heappush(self.events, (t_ps, self.sequence, signal, value))

    def _plan_reference(self, now):
        """Reference edges of the next chunk, and the chunk's end."""
        if not self.reference_running:
            if self.reference_high:
                self._push(now + 1, "ref_clk", 0)
                self.reference_high = False
            return [], now + IDLE_CHUNK_PS

        rise = self.next_reference_ps
        if rise - REFERENCE_PERIOD_PS // 2 > now:
            self._push(rise - REFERENCE_PERIOD_PS // 2, "ref_clk", 0)
        elif self.reference_high:
            self._push(now + 1, "ref_clk", 0)
        self._push(rise, "ref_clk", 1)
        self.reference_high = True
        self.next_reference_ps = rise + REFERENCE_PERIOD_PS
        return [rise], rise + READ_DELAY_PS

    def _plan_feedback(self, now, result):
        edges = [max(self.sim_time(t), now + 1) for t in result.get("fb_edges", [])]
        for k, rise in enumerate(edges):
            if self.last_fb_ps is not None and rise <= self.last_fb_ps:
                rise = self.last_fb_ps + 1
            if k + 1 < len(edges):
                width = min(REFERENCE_PERIOD_PS // 2, (edges[k + 1] - rise) // 2)
            elif self.last_fb_ps is not None:
                width = min(REFERENCE_PERIOD_PS // 2, (rise - self.last_fb_ps) // 2)
            else:
                width = REFERENCE_PERIOD_PS // 2
            self._push(rise, "fb", 1)
            self._push(rise + max(width, 1), "fb", 0)
            self.last_fb_ps = rise
            self.fb_rises.append(rise)

        for t, level in result.get("phase_ok", []):
            t_ps = max(self.sim_time(t), now + 1)
            self._push(t_ps, "phase_ok", int(level))
            if level:
                self.phase_ok_highs.append(t_ps)

    def _align_lead(self):
        """Moves the reference once so that it trails the feedback by fb_lead_s."""
        if self.lead_set or self.last_fb_ps is None or not self.controls.get("div_rstb"):
            return
        lead = int(round(self.fb_lead_s / PS))
        rise = self.last_fb_ps + lead
        while rise < self.next_reference_ps:
            rise += REFERENCE_PERIOD_PS
        self.next_reference_ps = rise
        self.lead_set = True
        self.lead_ps = rise

    async def _run(self):
        dut = self.dut
        while True:
            now = self.now_ps()
            controls = self._read_controls()
            self.loop.set_controls(controls["en"], controls["cal"], controls["cp_en"],
                                   controls["div_rstb"], controls["band"])

            if self.fb_lead_s is not None and self.reference_running:
                self._align_lead()
            reference, end = self._plan_reference(now)
            result = self.loop.advance(self.model_time(end), [self.model_time(t) for t in reference])
            self._plan_feedback(now, result)
            if reference and self.fb_rises:
                nearest = min(self.fb_rises, key=lambda t: abs(t - reference[0]))
                self.lead_samples.append((reference[0], reference[0] - nearest))

            # drive this chunk's edges in time order
            while self.events and self.events[0][0] <= end:
                t_ps, _, name, value = heapq.heappop(self.events)
                if t_ps > self.now_ps():
                    await Timer(t_ps - self.now_ps(), unit="ps")
                getattr(dut, name).value = value
            if end > self.now_ps():
                await Timer(end - self.now_ps(), unit="ps")

            self.chunks += 1
            for predicate, event in list(self.watches):
                if predicate():
                    event.set()
                    self.watches.remove((predicate, event))
