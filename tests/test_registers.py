"""The hand-written register block against rdl/kowlane.rdl, and the generated files."""
import filecmp
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from systemrdl import RDLCompiler
from systemrdl.node import FieldNode, RegNode
from systemrdl.rdltypes import AccessType, OnWriteType, PrecedenceType

ROOT = Path(__file__).resolve().parents[1]
RDL = ROOT / "rdl" / "kowlane.rdl"
REGS_RTL = ROOT / "rtl" / "kowlane_regs.sv"
BENCH = ROOT / "tests" / "cases" / "regs_tb.sv"

# How the register block's hardware ports stand for the description's hardware side
HW_INPUTS = {"BAND.value": "band_search", "STATUS.locked": "locked", "STATUS.cal_done": "cal_done",
             "STATUS.cal_fail": "cal_fail", "COUNT.value": "count"}
HW_SET_PULSES = {"STATUS.lost_lock": 0, "STATUS.ref_lost": 1}
HW_OUTPUTS = ["CTRL.enable", "CTRL.band_override", "BAND.value", "CHECKWIN.value"]
PULSE_OUTPUT = "CTRL.restart"
# BAND is written by the hardware only while no override is in force
WRITE_ENABLE = {"BAND.value": ("CTRL.band_override", 0)}

# Values the hardware side is moved to, unlike every reset value
HW_TEST_VALUES = {"band_search": 5, "locked": 1, "cal_done": 1, "cal_fail": 1, "count": 0xA5}


class Field:
    def __init__(self, node: FieldNode):
        self.key = f"{node.parent.inst_name}.{node.inst_name}"
        self.address = node.parent.absolute_address
        self.lsb = node.lsb
        self.mask = (1 << node.width) - 1
        self.reset = node.get_property("reset") or 0
        self.sw = node.get_property("sw")
        self.hw = node.get_property("hw")
        self.onwrite = node.get_property("onwrite")
        self.singlepulse = node.get_property("singlepulse")
        self.hwset = node.get_property("hwset")
        self.precedence = node.get_property("precedence")
        supported = (self.onwrite in (None, OnWriteType.woclr)
                     and not node.get_property("rclr") and not node.get_property("rset")
                     and not node.get_property("hwclr") and not node.get_property("swmod")
                     and not node.get_property("counter"))
        if not supported:
            raise NotImplementedError(f"{self.key}: field behaviour not modelled by this test")
        self.value = self.reset


class RegisterModel:
    """What the description says the block reads back, with the hardware side idle."""

    def __init__(self, fields):
        self.fields = {field.key: field for field in fields}
        self.hw = {name: 0 for name in HW_INPUTS.values()}
        self.pulses = 0

    def _hardware_writes(self, field):
        if field.key not in HW_INPUTS:
            return False
        if field.key in WRITE_ENABLE:
            gate, active = WRITE_ENABLE[field.key]
            return self.fields[gate].value == active
        return True

    def settle(self):
        for field in self.fields.values():
            if self._hardware_writes(field):
                field.value = self.hw[HW_INPUTS[field.key]] & field.mask

    def read(self, address):
        self.settle()
        value = 0
        for field in self.fields.values():
            if field.address == address and field.sw in (AccessType.rw, AccessType.r):
                value |= (field.value & field.mask) << field.lsb
        return value

    def write(self, address, data, pulse=None):
        for field in self.fields.values():
            if field.address != address or field.sw not in (AccessType.rw, AccessType.w):
                continue
            bits = (data >> field.lsb) & field.mask
            if field.onwrite == OnWriteType.woclr:
                field.value &= ~bits
            else:
                field.value = bits
            if field.singlepulse:
                self.pulses += bits & 1
                field.value = 0
        if pulse is not None:
            self.set(pulse, contended=True)
        self.settle()

    def set(self, pulse, contended=False):
        key = next(k for k, v in HW_SET_PULSES.items() if v == pulse)
        field = self.fields[key]
        assert field.hwset, f"{key} is expected to be set by hardware"
        if not contended or field.precedence == PrecedenceType.hw:
            field.value = field.mask

    def outputs(self):
        self.settle()
        line = [self.fields[key].value for key in HW_OUTPUTS] + [self.pulses]
        self.pulses = 0
        return "OUT " + " ".join(str(v) for v in line)


def elaborate(path=RDL):
    compiler = RDLCompiler()
    compiler.compile_file(str(path))
    top = compiler.elaborate().top
    registers = [node for node in top.descendants() if isinstance(node, RegNode)]
    return registers


def register_script(registers):
    """Commands for the bench and the lines the description predicts."""
    fields = [Field(f) for reg in registers for f in reg.fields()]
    model = RegisterModel(fields)
    commands, expected = [], []
    addresses = range(16)

    def read_all():
        for address in addresses:
            commands.append(f"R {address}")
            expected.append(f"READ {address} {model.read(address)}")

    def out():
        commands.append("O")
        expected.append(model.outputs())

    def write(address, data, pulse=None):
        if pulse is None:
            commands.append(f"W {address} {data}")
        else:
            commands.append(f"C {pulse} {address} {data}")
        model.write(address, data, pulse)

    # Reset values
    out()
    read_all()

    # All ones and all zeros into each register, in both override settings
    ctrl = next(f.address for f in fields if f.key == "CTRL.band_override")
    override_bit = next(f.lsb for f in fields if f.key == "CTRL.band_override")
    for override in (0, 1 << override_bit):
        for reg in registers:
            for data in (0xFF, 0x00):
                write(ctrl, override)
                write(reg.absolute_address, data)
                out()
                read_all()
        write(ctrl, 0)

    # Hardware side away from reset
    for name, value in HW_TEST_VALUES.items():
        commands.append(f"H {name} {value}")
        model.hw[name] = value
    out()
    read_all()

    # Sticky flags: set, ignore 0, clear with 1, and a set beside a clear
    status = next(f.address for f in fields if f.key in HW_SET_PULSES)
    for pulse in sorted(HW_SET_PULSES.values()):
        commands.append(f"S {pulse}")
        model.set(pulse)
        read_all()
        write(status, 0x00)
        read_all()
        write(status, 0xFF)
        read_all()
        commands.append(f"S {pulse}")
        model.set(pulse)
        write(status, 0xFF, pulse)
        read_all()
    write(status, 0xFF)
    read_all()
    out()
    return commands, expected


def run_bench(workdir, rtl, commands):
    workdir = Path(workdir)
    executable = workdir / "regs.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(executable), str(rtl), str(BENCH)],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    script = workdir / "commands.txt"
    script.write_text("\n".join(commands) + "\n")
    run = subprocess.run(["vvp", "-n", str(executable), f"+commands={script}"],
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    lines = [line for line in run.stdout.splitlines() if line.split()[:1] in (["READ"], ["OUT"])]
    assert "DONE" in run.stdout and "ERROR" not in run.stdout, run.stdout
    return lines


def mismatches(workdir, rtl=REGS_RTL, rdl=RDL):
    commands, expected = register_script(elaborate(rdl))
    observed = run_bench(workdir, rtl, commands)
    assert len(observed) == len(expected), (len(observed), len(expected))
    return [(i, e, o) for i, (e, o) in enumerate(zip(expected, observed)) if e != o]


def test_block_matches_description(tmp_path):
    bad = mismatches(tmp_path)
    assert not bad, "\n".join(f"line {i}: expected {e}, read {o}" for i, e, o in bad[:20])


@pytest.mark.parametrize("old, new", [
    ("ADDR_CHECKWIN = 4'h4", "ADDR_CHECKWIN = 4'h6"),                     # address
    ("check_window  <= 8'd12;", "check_window  <= 8'd10;"),               # reset value
    ("end else if (write && paddr == ADDR_STATUS && pwdata[3]) begin",    # access type
     "end else if (write && paddr == ADDR_STATUS && !pwdata[3]) begin"),
    ("restart <= write && paddr == ADDR_CTRL && pwdata[1];",              # single pulse
     "restart <= restart || (write && paddr == ADDR_CTRL && pwdata[1]);"),
    ("ADDR_STATUS:   prdata = {3'b0, ref_lost, lost_lock, cal_fail, cal_done, locked};",
     "ADDR_STATUS:   prdata = {3'b0, lost_lock, ref_lost, cal_fail, cal_done, locked};"),
])
def test_faulty_block_is_caught(tmp_path, old, new):
    source = REGS_RTL.read_text()
    assert source.count(old) == 1, old
    faulty = tmp_path / "kowlane_regs.sv"
    faulty.write_text(source.replace(old, new))
    assert mismatches(tmp_path, rtl=faulty)


@pytest.mark.parametrize("old, new", [
    ("} CHECKWIN @ 0x4;", "} CHECKWIN @ 0x6;"),
    ("} value[7:0] = 12;", "} value[7:0] = 13;"),
    ("onwrite = woclr; hwset;", "hwset;"),
    ("sw = rw; hw = r;", "sw = r; hw = r;"),
])
def test_faulty_description_is_caught(tmp_path, old, new):
    source = RDL.read_text()
    assert old in source, old
    faulty = tmp_path / "kowlane.rdl"
    faulty.write_text(source.replace(old, new, 1))
    assert mismatches(tmp_path, rdl=faulty)


def test_generated_files_are_fresh(tmp_path):
    header = tmp_path / "kowlane_regs.h"
    table = tmp_path / "registers.md"
    datasheet = tmp_path / "datasheet.md"
    shutil.copy(ROOT / "doc" / "datasheet.md", datasheet)
    make = shutil.which("make")
    assert make, "make is needed to regenerate the register files"
    run = subprocess.run([make, "-s", "regs-files", f"PYTHON={sys.executable}",
                          f"REGS_HEADER={header}", f"REGS_TABLE={table}", f"REGS_DATASHEET={datasheet}"],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    for fresh, committed in ((header, ROOT / "sw" / "kowlane_regs.h"),
                             (table, ROOT / "doc" / "registers.md"),
                             (datasheet, ROOT / "doc" / "datasheet.md")):
        assert committed.exists(), committed
        assert filecmp.cmp(fresh, committed, shallow=False), f"{committed} is stale, run make regs"


def test_register_summary_needs_its_markers(tmp_path):
    datasheet = tmp_path / "datasheet.md"
    datasheet.write_text("# Datasheet\n\nNo register table here.\n")
    run = subprocess.run([sys.executable, str(ROOT / "tools" / "register_summary.py"), str(RDL), str(datasheet)],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "markers" in run.stderr
