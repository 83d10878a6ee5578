"""APB master for the register port of kowlane_ctrl."""
from cocotb.triggers import FallingEdge, Lock, RisingEdge

# a transfer that sees no pready for this many cycles is a fault of the logic
MAX_WAIT_CYCLES = 16


class ApbError(Exception):
    pass


class ApbMaster:
    def __init__(self, dut, clock=None):
        self.dut = dut
        self.clock = clock if clock is not None else dut.ref_clk
        self.lock = Lock()
        self.idle()

    def idle(self):
        self.dut.psel.value = 0
        self.dut.penable.value = 0
        self.dut.pwrite.value = 0
        self.dut.paddr.value = 0
        self.dut.pwdata.value = 0

    async def write(self, address, value):
        await self._transfer(address, True, value & 0xFF)

    async def read(self, address):
        return await self._transfer(address, False, 0)

    async def _transfer(self, address, write, data):
        async with self.lock:
            dut = self.dut

            # setup phase
            await RisingEdge(self.clock)
            dut.psel.value = 1
            dut.penable.value = 0
            dut.pwrite.value = int(write)
            dut.paddr.value = address
            dut.pwdata.value = data

            # access phase, sampled mid-cycle where prdata and pready are settled
            await RisingEdge(self.clock)
            dut.penable.value = 1
            for _ in range(MAX_WAIT_CYCLES):
                await FallingEdge(self.clock)
                ready = dut.pready.value
                if ready.is_resolvable and int(ready) == 1:
                    break
                await RisingEdge(self.clock)
            else:
                raise ApbError(f"no pready at address {address:#x}")
            value = None if write else dut.prdata.value

            await RisingEdge(self.clock)
            dut.psel.value = 0
            dut.penable.value = 0
            dut.pwrite.value = 0

        if write:
            return None
        if not value.is_resolvable:
            raise ApbError(f"prdata {value} at address {address:#x} is not 0/1")
        return int(value)
