# ============================================================================
# loop_driver.py          Reference clock, plant and APB around gs_ctrl
# ============================================================================

import heapq
from dataclasses import dataclass, field

from cocotb.triggers import Timer

from model.timedomain import Controls

PERIOD_PS = 20_000
HALF_PS   = 10_000
SIGN_PS   = 14_000          # sign settles after refd, before the next edge
FB_GAP_PS = 1_000
REF_HZ    = 50e6

OUTPUTS = ("ready", "locked", "band_fail", "cal_fail", "en", "preset", "bypass",
           "code", "trim", "bbtrim", "cpcode", "band", "ratio")


def read(handle):
    """Integer value of a signal. The simulator's bit string is read
    directly, since a LogicArray for every read costs a tenth of a cycle's
    run time; an x or z bit raises ValueError as int() of the array does."""
    return int(handle._handle.get_signal_val_binstr(), 2)


@dataclass
class Sample:
    cycle: int
    time_us: float
    values: dict
    gain: int
    residue: int
    f_vco: float
    phase_error: float
    state: int


@dataclass
class Record:
    samples: list = field(default_factory=list)

    def column(self, name):
        return [sample.values[name] for sample in self.samples]


class LoopDriver:
    """Runs gs_ctrl in Icarus with the model's plant closing every loop.

    The plant is called at the reference edge, which the logic's clock tree
    delays by tree_ps. fb rises at each edge the plant returns and falls half a
    divider period later, or 1 ns before the next rise."""

    def __init__(self, dut, plant, tree_ps=0):
        self.dut = dut
        self.plant = plant
        self.tree_ps = tree_ps
        self.now = 0
        self.cycle = 0
        self.queue = []
        self.order = 0
        self.fb_fall = None
        self.fb_source = None        # replaces the plant's fb edges when set
        self.record = Record()
        self.keep = True
        self.released_us = None

        # handles looked up once, since a lookup costs as much as a read
        self.outputs = [(name, getattr(dut, name)) for name in OUTPUTS]
        self.gain_handle = dut.dtc_gain
        self.residue_handle = dut.residue
        self.state_handle = dut.seq.state
        self.clock_handle = dut.ref_clk
        self.fb_handle = dut.fb
        self.sign_handle = dut.sign

    # ------------------------------------------------------------------------
    # Event queue
    # ------------------------------------------------------------------------

    def push(self, time_ps, action, *args):
        self.order += 1
        entry = [time_ps, self.order, action, args, True]
        heapq.heappush(self.queue, entry)
        return entry

    async def advance(self, time_ps):
        if time_ps > self.now:
            await Timer(time_ps - self.now, unit="ps")
            self.now = time_ps

    async def process_until(self, limit_ps):
        while self.queue and self.queue[0][0] < limit_ps:
            time_ps, _, action, args, live = heapq.heappop(self.queue)
            if not live:
                continue
            await self.advance(time_ps)
            action(*args)

    # ------------------------------------------------------------------------
    # Start and run
    # ------------------------------------------------------------------------

    async def start(self, reset_cycles=4):
        dut = self.dut
        for name in ("psel", "penable", "pwrite"):
            getattr(dut, name).value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0
        dut.fb.value = 0
        dut.sign.value = 0
        dut.ref_clk.value = 0
        dut.rst_n.value = 0
        await self.advance(self.now + HALF_PS)
        await self.run(reset_cycles)
        dut.rst_n.value = 1
        self.released_us = self.now * 1e-6

    async def run(self, cycles):
        for _ in range(cycles):
            edge = (self.cycle + 1) * PERIOD_PS
            self.push(edge - self.tree_ps, self.plant_cycle)
            self.push(edge, self.set_clock, 1)
            self.push(edge + HALF_PS, self.set_clock, 0)
            await self.process_until(edge + PERIOD_PS - self.tree_ps)
            self.cycle += 1

    async def settle(self):
        await self.advance(self.now + 1)

    def set_clock(self, value):
        self.clock_handle.value = value

    def set_fb(self, value):
        self.fb_handle.value = value

    def set_sign(self, value):
        self.sign_handle.value = value

    # ------------------------------------------------------------------------
    # Plant cycle
    # ------------------------------------------------------------------------

    def read_outputs(self):
        return {name: read(handle) for name, handle in self.outputs}

    def plant_cycle(self):
        values = self.read_outputs()
        controls = Controls(en=values["en"], preset=values["preset"], bypass=values["bypass"],
                            code=values["code"], trim=values["trim"], bbtrim=values["bbtrim"],
                            cpcode=values["cpcode"], band=values["band"], ratio=values["ratio"])
        result = self.plant.cycle(controls)
        start = self.now
        edges = result.fb_edges if self.fb_source is None else self.fb_source(start)
        divider_ps = values["ratio"] / max(self.plant.f_vco, 1.0) * 1e12
        for edge in edges:
            rise = start + int(round(edge * 1e12))
            if self.fb_fall is not None and self.fb_fall[0] > rise - FB_GAP_PS:
                self.fb_fall[4] = False
                self.push(max(rise - FB_GAP_PS, self.now), self.set_fb, 0)
            self.push(max(rise, self.now), self.set_fb, 1)
            self.fb_fall = self.push(max(rise, self.now) + int(divider_ps / 2), self.set_fb, 0)
        self.push(start + SIGN_PS, self.set_sign, int(result.sign))
        if self.keep:
            self.record.samples.append(Sample(
                cycle=self.cycle, time_us=self.now * 1e-6, values=values,
                gain=read(self.gain_handle), residue=read(self.residue_handle),
                f_vco=float(self.plant.f_vco), phase_error=float(self.plant.phase_error),
                state=read(self.state_handle)))

    # ------------------------------------------------------------------------
    # APB
    # ------------------------------------------------------------------------

    async def write(self, address, data):
        """One APB write; returns pslverr."""
        dut = self.dut
        dut.psel.value = 1
        dut.pwrite.value = 1
        dut.paddr.value = address
        dut.pwdata.value = data
        dut.penable.value = 0
        await self.run(1)
        dut.penable.value = 1
        await self.settle()
        error = int(dut.pslverr.value)
        await self.run(1)
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        return error

    async def read(self, address):
        self.dut.paddr.value = address
        await self.settle()
        return int(self.dut.prdata.value)
