# ---------------------------------------------------------------------------
# test_registers.py  register description against its outputs and the RTL
# ---------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path
from xml.etree import ElementTree

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rdl import generate                                          # noqa: E402
from systemrdl.node import RegNode                                # noqa: E402

CASES  = Path(__file__).resolve().parent / "cases"
PERIOD = 4.0
WAITS  = 16

# rtl/ of this tree unless ACHTILECLOCK_RTL names another folder
RTL = Path(os.environ.get("ACHTILECLOCK_RTL", ROOT / "rtl"))


# ---------------------------------------------------------------------------
# Description
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Field:
    name:      str
    lsb:       int
    width:     int
    reset:     int
    sw:        str
    onwrite:   str
    legal_max: int

    @property
    def mask(self):
        return ((1 << self.width) - 1) << self.lsb

    @property
    def writable(self):
        return self.sw == "rw" and self.onwrite is None

    @property
    def highest(self):
        return (1 << self.width) - 1 if self.legal_max is None else self.legal_max

    def place(self, value):
        return (value << self.lsb) & self.mask


@dataclass(frozen=True)
class Register:
    name:    str
    address: int
    fields:  tuple

    @property
    def reset(self):
        return sum(field.place(field.reset) for field in self.fields)

    def word(self, values):
        """A write word with the named fields set and every other field at 0."""
        return sum(field.place(values.get(field.name, 0)) for field in self.fields)

    def expected(self, values):
        """The read-back after a write of values from reset: the writable
        fields take their value, every other field keeps its reset."""
        return sum(field.place(values[field.name] if field.name in values and field.writable else field.reset)
                   for field in self.fields)


def registers(top):
    found = []
    for node in top.descendants(unroll=True):
        if not isinstance(node, RegNode):
            continue
        fields = []
        for field in node.fields():
            onwrite = field.get_property("onwrite")
            fields.append(Field(field.inst_name, field.lsb, field.width,
                                field.get_property("reset", default=0) or 0,
                                field.get_property("sw").name,
                                None if onwrite is None else onwrite.name,
                                field.get_property("legal_max", default=None)))
        name = node.get_path(hier_separator=".").split(".", 1)[1]
        found.append(Register(name, node.absolute_address, tuple(fields)))
    return found


@pytest.fixture(scope="module")
def register_map():
    return registers(generate.compile_map())


# Agreed fields: register, field, msb, lsb, access, reset
AGREED = [
    ("CTRL",       "enable",    0,  0,  "rw",  0),
    ("CTRL",       "warm",      1,  1,  "rw",  0),
    ("CTRL",       "track",     2,  2,  "rw",  1),
    ("CTRL",       "setting",   11, 8,  "rw",  0),
    ("STATUS",     "lock",      0,  0,  "r",   0),
    ("STATUS",     "searching", 1,  1,  "r",   0),
    ("STATUS",     "cal_fail",  2,  2,  "r",   0),
    ("STATUS",     "lost_lock", 3,  3,  "w1c", 0),
    ("STATUS",     "end_stop",  4,  4,  "w1c", 0),
    ("STATUS",     "band",      12, 8,  "r",   16),
    ("STATUS",     "state",     18, 16, "r",   0),
    ("STATUS",     "trim",      29, 20, "r",   480),
    ("DRIFT",      "drift",     9,  0,  "r",   0),
    ("BAND_TABLE", "code",      4,  0,  "rw",  0),
    ("BAND_TABLE", "valid",     8,  8,  "rw",  0),
    ("BAND_TABLE", "trim",      21, 12, "rw",  480),
    ("BAND_TABLE", "drift",     31, 22, "rw",  0),
]


def access(field):
    if field.onwrite == "woclr":
        return "w1c"
    return field.sw


def test_description_holds_the_agreed_map(register_map):
    by_name = {register.name: register for register in register_map}
    assert [register.address for register in register_map] == sorted(register.address for register in register_map)
    assert by_name["CTRL"].address == 0x00
    assert by_name["STATUS"].address == 0x04
    assert by_name["DRIFT"].address == 0x08

    described = {(name.split("[")[0], field.name): (field.lsb + field.width - 1, field.lsb, access(field), field.reset)
                 for name, register in by_name.items() if not name.startswith("PUMP_TABLE")
                 for field in register.fields}
    assert described == {(register, field): (msb, lsb, kind, reset)
                         for register, field, msb, lsb, kind, reset in AGREED}

    for k in range(13):
        assert by_name[f"BAND_TABLE[{k}]"].address == 0x10 + 4 * k
        assert by_name[f"BAND_TABLE[{k}]"].reset == 480 << 12
        pump = by_name[f"PUMP_TABLE_{k}"]
        assert pump.address == 0x50 + 4 * k
        assert [(field.name, field.lsb, field.width, field.reset, access(field)) for field in pump.fields] == \
            [("code", 0, 5, 12 + k, "rw")]
    assert len(register_map) == 3 + 13 + 13

    refused = {(register.name.split("[")[0], field.name): field.legal_max
               for register in register_map for field in register.fields if field.legal_max is not None}
    assert refused == {("CTRL", "setting"): 12, ("BAND_TABLE", "trim"): 960}


# ---------------------------------------------------------------------------
# Generated files
# ---------------------------------------------------------------------------
def test_generated_files_are_current(tmp_path):
    generate.generate(tmp_path)
    for relative in generate.OUTPUTS:
        fresh = (tmp_path / relative).read_bytes()
        committed = ROOT / relative
        assert committed.is_file(), f"{relative} is missing, run make registers"
        assert committed.read_bytes() == fresh, f"{relative} is stale, run make registers"


def test_generated_files_say_so():
    for relative in generate.OUTPUTS:
        head = "\n".join((ROOT / relative).read_text().splitlines()[:5])
        assert "Generated by make registers" in head and "rdl/achtileclock.rdl" in head, relative
        assert "Do not edit" in head, relative
    component = ElementTree.parse(ROOT / generate.IPXACT).getroot()
    assert component.tag.endswith("component")
    names = [element.text for element in component.iter() if element.tag.endswith("}name")]
    assert "DRIFT" in names and "end_stop" in names


def garble(text, kind):
    if kind == "truncated":
        return text[: len(text) // 2]
    if kind == "overlap":
        return text.replace("setting[11:8]", "setting[3:0]", 1)
    if kind == "unknown_property":
        return text.replace("legal_max = 960;", "legal_min = 960;", 1)
    raise ValueError(kind)


@pytest.mark.parametrize("kind", ["truncated", "overlap", "unknown_property"])
def test_garbled_description_fails(tmp_path, kind):
    source = tmp_path / "achtileclock.rdl"
    text = (ROOT / generate.SOURCE).read_text()
    source.write_text(garble(text, kind))
    assert source.read_text() != text
    with pytest.raises(generate.GenerateError):
        generate.generate(tmp_path / "out", source)
    assert not (tmp_path / "out").exists()


def test_missing_description_fails(tmp_path):
    with pytest.raises(generate.GenerateError):
        generate.generate(tmp_path / "out", tmp_path / "achtileclock.rdl")
    assert not (tmp_path / "out").exists()


def test_generator_exit_status(tmp_path):
    garbled = tmp_path / "achtileclock.rdl"
    garbled.write_text(garble((ROOT / generate.SOURCE).read_text(), "truncated"))
    script = ROOT / "rdl" / "generate.py"
    for source in (garbled, tmp_path / "absent.rdl"):
        run = subprocess.run([sys.executable, str(script), str(tmp_path / "out"), str(source)],
                             capture_output=True, text=True, timeout=120)
        assert run.returncode == 1, run.stdout
        assert "registers not generated" in run.stderr
    assert not (tmp_path / "out").exists()


# ---------------------------------------------------------------------------
# Driver against the generated header
# ---------------------------------------------------------------------------
def test_driver_fields(tmp_path):
    if shutil.which("gcc") is None:
        pytest.fail("gcc not found")
    binary = tmp_path / "driver_registers"
    build = subprocess.run(["gcc", "-std=c11", "-Wall", "-Wextra", "-Werror", "-O1",
                            "-I", str(ROOT / "sw"), str(ROOT / "sw" / "achtileclock.c"),
                            str(CASES / "driver_registers.c"), "-o", str(binary)],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run([str(binary)], capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.strip().splitlines()[-1] == "driver checks passed"


# ---------------------------------------------------------------------------
# RTL through an APB testbench
# ---------------------------------------------------------------------------
PORT = re.compile(r"^\s*(input|output)\s+logic\s*(\[\s*\d+\s*:\s*\d+\s*\])?\s*(\w+)", re.M)


def logic_ports(rtl):
    """Direction, range and name of each port of achtileclock_logic."""
    text = (rtl / "achtileclock_logic.sv").read_text()
    header = re.search(r"module\s+achtileclock_logic\s*\((.*?)\);", text, re.S)
    if header is None:
        raise AssertionError(f"no achtileclock_logic header in {rtl}")
    ports = [(direction, width or "", name) for direction, width, name in PORT.findall(header.group(1))]
    if not ports:
        raise AssertionError(f"no ports read from achtileclock_logic in {rtl}")
    return ports


@dataclass
class Operation:
    kind:    str
    address: int = 0
    data:    int = 0
    check:   str = ""
    expect:  int = None
    mask:    int = 0xffffffff
    error:   int = None
    group:   str = ""


class Plan:
    """Bus operations, each with what its result must be, in named groups."""

    def __init__(self):
        self.operations = []
        self.group      = ""

    def add(self, operation):
        operation.group = self.group
        self.operations.append(operation)

    def reset(self, check):
        self.add(Operation("reset", check=check))

    def write(self, address, data, check, error=0):
        self.add(Operation("write", address, data, check, error=error))

    def read(self, address, check, expect=None, error=0):
        self.add(Operation("read", address, 0, check, expect, error=error))

    def only(self, group):
        """The operations of one group, with their results from a whole run."""
        keep = [index for index, operation in enumerate(self.operations) if operation.group == group]
        sub = Plan()
        sub.operations = [self.operations[index] for index in keep]
        return sub, keep

    def snapshot(self, register_map, check):
        for register in register_map:
            self.read(register.address, f"{check}: {register.name}", register.reset)


def unmapped(register_map):
    mapped = {register.address for register in register_map}
    return [address for address in range(0, 0x100, 4) if address not in mapped]


def patterns(field):
    """All ones, then alternating bits and their complement, each held to the
    field's legal range."""
    alternate = int(("10" * field.width)[: field.width], 2)
    values = [(1 << field.width) - 1, alternate, alternate ^ ((1 << field.width) - 1)]
    return [min(value, field.highest) for value in values]


def distinct(register, number):
    """Field values that differ from one table entry to the next, since 7 is
    odd and every field is at least 5 bits wide."""
    return {field.name: (7 * number + 3 + field.lsb) % (field.highest + 1) for field in register.fields}


def build_plan(register_map):
    plan = Plan()

    # Reset values
    plan.group = "reset"
    plan.reset("reset values")
    plan.snapshot(register_map, "reset value")

    # Read-write fields, a register at a time from reset
    plan.group = "fields"
    for register in register_map:
        writable = [field for field in register.fields if field.writable]
        if not writable:
            continue
        plan.reset(f"patterns of {register.name}")
        for index in range(3):
            values = {field.name: patterns(field)[index] for field in writable}
            plan.write(register.address, register.word(values), f"pattern {index} into {register.name}")
            plan.read(register.address, f"pattern {index} from {register.name}", register.expected(values))

    # Read-only registers ignore writes of ones
    plan.reset("read-only registers")
    for register in register_map:
        if any(field.writable for field in register.fields):
            continue
        plan.write(register.address, 0xffffffff, f"ones into {register.name}")
        plan.read(register.address, f"{register.name} after ones", register.reset)

    # Every table entry kept apart
    plan.reset("distinct entries")
    entries = [register for register in register_map if "_TABLE" in register.name]
    for number, register in enumerate(entries):
        plan.write(register.address, register.word(distinct(register, number)),
                   f"distinct value into {register.name}")
    for number, register in enumerate(entries):
        plan.read(register.address, f"distinct value from {register.name}",
                  register.expected(distinct(register, number)))

    # Refused writes change nothing
    plan.group = "refused"
    plan.reset("refused writes")
    for address in unmapped(register_map):
        plan.write(address, 0xffffffff, f"write of unmapped 0x{address:02x}", error=1)
        plan.read(address, f"read of unmapped 0x{address:02x}", error=1)
    for register in register_map:
        for field in register.fields:
            if field.legal_max is None:
                continue
            others = {other.name: min(1, other.highest) for other in register.fields if other is not field}
            for value in sorted({field.legal_max + 1, (1 << field.width) - 1}):
                word = register.word(dict(others, **{field.name: value}))
                plan.write(register.address, word, f"{register.name}.{field.name} = {value}", error=1)
    plan.snapshot(register_map, "after refused writes")
    return plan


TESTBENCH = """\
// Generated by tests/test_registers.py from rdl/achtileclock.rdl for one run.
`timescale 1ns / 1ps

module tb_registers;

{declarations}

  always #({half}) clk = !clk;

  achtileclock_logic dut (.*);

  task automatic settle_reset;
    rst_n = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (6) @(negedge clk);
  endtask

  task automatic apb(input integer index, input logic write, input logic [7:0] address,
                     input logic [31:0] data);
    integer waits;
    @(negedge clk);
    psel    = 1'b1;
    penable = 1'b0;
    pwrite  = write;
    paddr   = address;
    pwdata  = data;
    @(negedge clk);
    penable = 1'b1;
    waits   = 0;
    #({quarter});
    while (!pready && waits < {waits}) begin
      @(negedge clk);
      #({quarter});
      waits = waits + 1;
    end
    if (!pready) $display("op %0d timeout", index);
    else         $display("op %0d %s %02h %08h %0d", index, write ? "write" : "read", address, prdata, pslverr);
    @(posedge clk);
    @(negedge clk);
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
  endtask

  initial begin
{initial}
{operations}
    $display("done");
    $finish;
  end

endmodule
"""


def bench_text(ports, plan):
    declarations, initial = [], ["    clk = 1'b0;"]
    for direction, width, name in ports:
        declarations.append(f"  logic {width:8} {name};")
        if direction == "input" and name != "clk":
            initial.append(f"    {name} = '0;")
    lines = []
    for index, operation in enumerate(plan.operations):
        if operation.kind == "reset":
            lines.append(f"    settle_reset; $display(\"op {index} reset\");")
        else:
            write = 1 if operation.kind == "write" else 0
            lines.append(f"    apb({index}, 1'b{write}, 8'h{operation.address:02x}, 32'h{operation.data:08x});")
    return TESTBENCH.format(declarations="\n".join(declarations), half=PERIOD / 2, quarter=PERIOD / 4,
                            waits=WAITS, initial="\n".join(initial), operations="\n".join(lines))


def run_rtl(rtl, plan, folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise AssertionError(f"{tool} not found")
    sources = sorted(rtl.glob("*.sv"))
    if not sources:
        raise AssertionError(f"no RTL in {rtl}")
    bench = folder / "tb_registers.sv"
    bench.write_text(bench_text(logic_ports(rtl), plan))
    binary = folder / "tb_registers.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "tb_registers", str(bench)]
                           + [str(path) for path in sources], capture_output=True, text=True, timeout=300)
    if build.returncode != 0:
        raise AssertionError(f"iverilog failed:\n{build.stdout}{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=300)
    if run.returncode != 0 or "done" not in run.stdout.split("\n"):
        raise AssertionError(f"vvp did not finish (status {run.returncode}):\n{run.stdout[-2000:]}{run.stderr}")
    return parse(run.stdout)


def number(word, base):
    """An integer, or None for a value with x or z bits."""
    try:
        return int(word, base)
    except ValueError:
        return None


def parse(text):
    results = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "op":
            continue
        index = int(words[1])
        if words[2] in ("write", "read"):
            results[index] = (number(words[4], 16), number(words[5], 10))
        else:
            results[index] = words[2]
    return results


def problems(plan, results):
    """Every operation whose result is not the planned one, by check."""
    found = []
    for index, operation in enumerate(plan.operations):
        result = results.get(index)
        if result is None:
            found.append(f"{operation.check}: no result")
            continue
        if operation.kind == "reset":
            continue
        if result == "timeout":
            found.append(f"{operation.check}: pready never rose")
            continue
        data, error = result
        if data is None or error is None:
            found.append(f"{operation.check}: unknown bits on prdata or pslverr")
            continue
        if operation.error is not None and error != operation.error:
            found.append(f"{operation.check}: pslverr {error}, expected {operation.error}")
        if operation.expect is not None and data != operation.expect:
            found.append(f"{operation.check}: read 0x{data:08x}, expected 0x{operation.expect:08x}")
    return found


@pytest.fixture(scope="module")
def rtl_results(register_map, tmp_path_factory):
    plan = build_plan(register_map)
    return plan, run_rtl(RTL, plan, tmp_path_factory.mktemp("registers_rtl"))


def group_problems(plan, results, group):
    sub, keep = plan.only(group)
    assert sub.operations, f"no operations in group {group}"
    return problems(sub, {number: results.get(index) for number, index in enumerate(keep)})


def test_rtl_reset_values(rtl_results):
    plan, results = rtl_results
    assert group_problems(plan, results, "reset") == []


def test_rtl_read_write_fields(rtl_results):
    plan, results = rtl_results
    assert group_problems(plan, results, "fields") == []


def test_rtl_refused_writes(rtl_results):
    plan, results = rtl_results
    assert group_problems(plan, results, "refused") == []


def test_testbench_catches_a_wrong_reset(register_map, tmp_path):
    """A known-wrong expectation must show up as a problem, on either RTL."""
    plan = Plan()
    plan.reset("probe")
    plan.read(0x00, "CTRL with a wrong reset", expect=0x12345678)
    plan.read(0xfc, "unmapped read without pslverr", error=0)
    results = run_rtl(RTL, plan, tmp_path)
    found = problems(plan, results)
    assert any("CTRL with a wrong reset" in line for line in found)
    assert any("unmapped read without pslverr" in line for line in found)
