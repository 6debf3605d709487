import sys
from collections import deque
from pathlib import Path

import cocotb
from cocotb.triggers import Event, FallingEdge, ReadOnly, Timer
from cocotb.utils import get_sim_time

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.edge import EdgeLoop  # noqa: E402

# REGISTER MAP
CTRL, PHASE, STATUS, BAND, COARSE, FINE, KCAL_LOW, KCAL_HIGH, LOCKCNT = range(9)
ENABLE, RESTART, MANUAL, HOLD = 0x01, 0x02, 0x04, 0x08


def bits(signal, name):
    text = str(signal.value)
    if any(bit not in "01" for bit in text):
        raise AssertionError(f"{name} is {text}")
    return int(text, 2)


def master_codes(dut):
    """Band, tap, fine code and cal as the logic drives them."""
    return bits(dut.band, "band"), bits(dut.m_coarse, "m_coarse"), bits(dut.m_fine, "m_fine"), bits(dut.cal, "cal")


# REGISTER ACCESS
async def write(dut, address, value):
    await FallingEdge(dut.clk)
    dut.reg_en.value = 1
    dut.reg_we.value = 1
    dut.reg_addr.value = address
    dut.reg_wdata.value = value
    await FallingEdge(dut.clk)
    dut.reg_en.value = 0
    dut.reg_we.value = 0


async def read(dut, address):
    await FallingEdge(dut.clk)
    dut.reg_en.value = 1
    dut.reg_we.value = 0
    dut.reg_addr.value = address
    await FallingEdge(dut.clk)
    dut.reg_en.value = 0
    return int(dut.reg_rdata.value)


class ClosedLoop:
    """The reference, div4 and the master loop's line and detector around distal_logic."""

    write = staticmethod(write)
    read = staticmethod(read)

    def __init__(self, dut, parameters, period_ps, duty=0.5, seed=1):
        self.dut = dut
        self.model = EdgeLoop(parameters, period_ps, duty, seed)
        self.period_ps = float(period_ps)
        self.reference_cycles = 0
        self.decisions = 0
        self._pending = deque()
        self._posted = Event()
        self._resumed = Event()
        self._stopped = False
        self._tasks = []

    def start(self):
        self.dut.clk.value = 0
        self.dut.early.value = 0
        self._tasks = [cocotb.start_soon(self._reference()), cocotb.start_soon(self._detector())]

    def kill(self):
        for task in self._tasks:
            task.cancel()
        self._tasks = []

    def set_period(self, period_ps):
        """New reference period, from the interval after the next reference edge."""
        self.period_ps = float(period_ps)

    def stop(self):
        """Stop the reference, and ck_ctl with it, at the next edge due."""
        self._stopped = True
        self._resumed.clear()

    def resume(self):
        self._stopped = False
        self._resumed.set()

    def codes(self):
        return master_codes(self.dut)

    def error_ps(self):
        return self.model.error_ps(*self.codes())

    # REFERENCE AND DIVIDER
    # div4 is held low while rst_n is low, and ck_ctl toggles on every second reference edge after.
    async def _reference(self):
        dut = self.dut
        edge_ps = float(get_sim_time("ps")) + self.period_ps
        count = 0
        while True:
            wait_ps = round(edge_ps) - get_sim_time("ps")
            if wait_ps > 0:
                await Timer(wait_ps, unit="ps")
            if self._stopped:
                await self._resumed.wait()
                edge_ps = float(get_sim_time("ps")) + self.period_ps
                continue

            reset = not bits(dut.rst_n, "rst_n")
            if reset:
                count = 0
                dut.clk.value = 0
            else:
                count += 1
                if count % 2 == 0:
                    dut.clk.value = int(count % 4 == 2)
            self.reference_cycles += 1
            await ReadOnly()

            band, coarse, fine, cal = self.codes()
            self.model.set_period(self.period_ps)
            made = self.model.reference_edge(edge_ps, band, coarse, fine, cal, load=bool(bits(dut.m_load, "m_load")),
                                             reset=reset, enables=bits(dut.line_en, "line_en"))
            if made:
                self._pending.extend(made)
                self._posted.set()
            edge_ps += self.period_ps

    # DETECTOR OUTPUT
    async def _detector(self):
        while True:
            if not self._pending:
                self._posted.clear()
                await self._posted.wait()
            time_ps, early = self._pending.popleft()
            # a wake-up from the reference task comes in the read-only phase, so step out of it
            await Timer(max(1, round(time_ps) - get_sim_time("ps")), unit="ps")
            self.dut.early.value = early
            self.decisions += 1
