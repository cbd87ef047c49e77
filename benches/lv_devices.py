import re
import sys

LOW_VOLTAGE = re.compile(r"^sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?$")
GROUP = 40
# Releasing the IDLE-start .ic at t = 0 gives the interface buffers a picosecond edge that only
# the bench makes, so the first 10 ns are left out of the stress.
START = "10n"


def logical_lines(path):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.split(";")[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.startswith("+"):
                if not lines:
                    raise ValueError(f"{path}: continuation with no line before it")
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line.strip())
    return lines


def read_subcircuits(paths):
    subcircuits = {}
    top = []
    for path in paths:
        current = None
        for line in logical_lines(path):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1]
                subcircuits[current] = (words[2:], [])
            elif keyword == ".ends":
                current = None
            elif current is not None:
                subcircuits[current][1].append(words)
            else:
                top.append(words)
    return subcircuits, top


def instance(words):
    """Nodes and master of an X line, dropping name=value parameters."""
    positional = [word for word in words[1:] if "=" not in word]
    return positional[:-1], positional[-1]


def low_voltage_devices(subcircuits, name, prefix, nodes):
    """Hierarchical terminal names of every 1.8 V device below subcircuit name."""
    ports, body = subcircuits[name]
    if len(ports) != len(nodes):
        raise ValueError(f"{prefix}: {name} has {len(ports)} ports, called with {len(nodes)}")
    mapping = dict(zip(ports, nodes))
    local = lambda node: mapping.get(node, node if node == "0" else f"{prefix}.{node}")
    devices = []
    for words in body:
        if not words[0].lower().startswith("x"):
            continue
        terminals, master = instance(words)
        path = f"{prefix}.{words[0]}"
        if LOW_VOLTAGE.match(master):
            devices.append((path, [local(node) for node in terminals]))
        elif master in subcircuits:
            devices += low_voltage_devices(subcircuits, master, path, [local(node) for node in terminals])
    return devices


def terminal_pairs(devices):
    pairs = set()
    for _, terminals in devices:
        for i, first in enumerate(terminals):
            for second in terminals[i + 1:]:
                if first != second:
                    pairs.add(tuple(sorted((first, second))))
    return sorted(pairs)


def voltage(node):
    return "0" if node == "0" else f"v({node})"


def save_lines(pairs):
    nodes = sorted({node for pair in pairs for node in pair if node != "0"})
    return [f"save {' '.join(voltage(node) for node in nodes[i:i + GROUP])}" for i in range(0, len(nodes), GROUP)]


def check_lines(pairs):
    """Control lines that leave the largest terminal-pair voltage in lv_stress_v."""
    lines = ["let lv_stress_v = 0", f"let lv_window = time ge {START}"]
    for a, b in pairs:
        lines.append(f"let lv_pair = vecmax(abs({voltage(a)}-{voltage(b)})*lv_window)")
        lines.append("let lv_stress_v = (lv_pair gt lv_stress_v)*lv_pair + (lv_pair le lv_stress_v)*lv_stress_v")
    lines.append("print lv_stress_v")
    return lines


def main(arguments):
    if len(arguments) < 3 or arguments[0] not in ("save", "check"):
        print("usage: lv_devices.py save|check DECK CELL.spice ...", file=sys.stderr)
        return 1
    part, paths = arguments[0], arguments[1:]
    try:
        subcircuits, top = read_subcircuits(paths)
        calls = [words for words in top if words[0].lower().startswith("x")]
        devices = []
        for words in calls:
            nodes, master = instance(words)
            if master in subcircuits:
                devices += low_voltage_devices(subcircuits, master, words[0], nodes)
        if not devices:
            raise ValueError("no 1.8 V device found")
    except (OSError, ValueError, KeyError) as error:
        print(f"lv_devices.py: {error}", file=sys.stderr)
        return 1
    pairs = terminal_pairs(devices)
    lines = save_lines(pairs) if part == "save" else check_lines(pairs)
    print(f"* {part} lines for the {len(devices)} 1.8 V devices, written by benches/lv_devices.py")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
