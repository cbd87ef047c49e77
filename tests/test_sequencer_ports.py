import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "sequencer.sv"
BENCHES = ROOT / "benches"

PORT = re.compile(
    r"^(?:(input|output|inout)\s+)?(?:(?:logic|wire|reg|bit)\s+)?"
    r"(?:\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*)?([A-Za-z_]\w*)$"
)


def port_widths(text, module="sequencer"):
    """Total input and output bits of an ANSI port list."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    header = re.search(r"\bmodule\s+" + module + r"\b[^;(]*\((.*?)\)\s*;", text, flags=re.S)
    if header is None:
        raise ValueError(f"no port list for module {module}")

    totals = {"input": 0, "output": 0}
    direction = width = None
    for item in header.group(1).split(","):
        match = PORT.match(" ".join(item.split()))
        if match is None:
            raise ValueError(f"cannot read port {item.strip()!r}")
        if match.group(1):
            direction = match.group(1)
            width = 1
        if direction is None:
            raise ValueError(f"port {match.group(4)} has no direction")
        if match.group(2):
            width = abs(int(match.group(2)) - int(match.group(3))) + 1
        elif match.group(1):
            width = 1
        if direction == "inout":
            raise ValueError(f"inout port {match.group(4)} cannot pass through d_cosim")
        totals[direction] += width
    if not totals["input"] or not totals["output"]:
        raise ValueError(f"module {module} has no inputs or no outputs")
    return totals


def spice_lines(text):
    """Logical lines of a deck, with comments dropped and '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def cosim_instances(text, model="sequencer"):
    """Input and output net counts of every instance of the d_cosim model in a deck."""
    lines = spice_lines(text)
    models = {
        line.split()[1].lower()
        for line in lines
        if re.match(r"\.model\s+\S+\s+d_cosim\b", line, flags=re.I)
    }
    if model not in models:
        return {}

    instances = {}
    for line in lines:
        if not line[0] in "aA" or line.split()[-1].lower() != model:
            continue
        vectors = re.findall(r"\[([^\]]*)\]", line)
        if len(vectors) != 2:
            raise ValueError(f"{line.split()[0]} needs one input and one output vector")
        instances[line.split()[0]] = tuple(len(vector.split()) for vector in vectors)
    return instances


def count_errors(ports, instances):
    errors = []
    for name, (inputs, outputs) in instances.items():
        if inputs != ports["input"]:
            errors.append(f"{name}: {inputs} input nets, the module has {ports['input']} input bits")
        if outputs != ports["output"]:
            errors.append(f"{name}: {outputs} output nets, the module has {ports['output']} output bits")
    return errors


# PARSER
SMALL_MODULE = """
module sequencer (  // small
    input  logic       clk,
    input  logic [3:0] amplitude, /* a vector */
    input  logic [0:2] reversed,
    output logic [1:0] state,
    output logic       busy
);
endmodule
"""

SMALL_DECK = """* small deck
.model sequencer d_cosim simulation="ivlng" sim_args=["seq.vvp"]
.model seq_in adc_bridge(in_low=0.9 in_high=0.9)
ain [clk a3 a2 a1 a0 r2 r1 r0] [clk_d a3_d a2_d a1_d a0_d r2_d r1_d r0_d] seq_in
aseq [clk_d a3_d a2_d a1_d
* a comment between continuations
+ a0_d r2_d r1_d r0_d] [s1 s0
+ busy] sequencer
"""


def test_port_widths_of_a_small_module():
    assert port_widths(SMALL_MODULE) == {"input": 8, "output": 3}


def test_instance_counts_of_a_small_deck():
    instances = cosim_instances(SMALL_DECK)
    assert instances == {"aseq": (8, 3)}
    assert count_errors(port_widths(SMALL_MODULE), instances) == []


def test_a_missing_net_is_reported():
    deck = SMALL_DECK.replace("+ busy] sequencer", "+ ] sequencer")
    errors = count_errors(port_widths(SMALL_MODULE), cosim_instances(deck))
    assert errors == ["aseq: 2 output nets, the module has 3 output bits"]


@pytest.mark.parametrize(
    "text",
    [
        "module sequencer; endmodule",
        "module other (input logic a, output logic b); endmodule",
        "module sequencer (input logic [3:x] a, output logic b); endmodule",
        "module sequencer (a, b); endmodule",
        "module sequencer (input logic a, output logic b",
    ],
)
def test_a_garbled_port_list_raises(text):
    with pytest.raises(ValueError):
        port_widths(text)


# PROJECT DECKS
def sequenced_decks():
    return sorted(
        path
        for path in BENCHES.rglob("*")
        if path.is_file() and path.suffix in (".sp", ".spice", ".cir", ".inc", ".lib")
        and "d_cosim" in path.read_text(errors="replace")
    )


def test_decks_match_the_sequencer_ports():
    ports = port_widths(RTL.read_text())
    decks = sequenced_decks()
    assert decks, "no deck under benches/ uses d_cosim"
    checked = 0
    for deck in decks:
        instances = cosim_instances(deck.read_text())
        checked += len(instances)
        assert count_errors(ports, instances) == [], deck.name
    assert checked, "no d_cosim instance of sequencer under benches/"
