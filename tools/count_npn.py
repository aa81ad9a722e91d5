import argparse
import sys
from collections import Counter
from pathlib import Path

MODEL = "npn13g2"
MULTIPLIERS = ("m", "nx")


class Unreadable(Exception):
    pass


class Multiplied(Exception):
    pass


def logical_lines(text):
    """(line number, text) with SPICE continuation lines joined and comments dropped."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise Unreadable(f"line {number}: a continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def count(text):
    """Counter of (collector, emitter) over the npn13G2 units, leaving out dummies (C, B and E on one net)."""
    lines = logical_lines(text)
    if not any(line.lower().startswith(".subckt ") for _, line in lines):
        raise Unreadable("no .subckt line")
    if not any(line.lower().split()[0] == ".ends" for _, line in lines):
        raise Unreadable("no .ends line")
    units = Counter()
    for number, line in lines:
        words = line.split()
        if MODEL not in (word.lower() for word in words):
            continue
        position = [word.lower() for word in words].index(MODEL)
        nodes, values = words[1:position], words[position + 1:]
        if not words[0][0] in "xXqQ" or len(nodes) != 4 or any("=" not in value for value in values):
            raise Unreadable(f"line {number}: not an npn13G2 instance with four nodes: {line}")
        check_single(number, words[0], values)
        collector, base, emitter = (node.lower() for node in nodes[:3])
        if collector == base == emitter:
            continue
        units[collector, emitter] += 1
    if not units:
        raise Unreadable("no npn13G2 unit outside the dummies")
    return units


def check_single(number, name, values):
    """Refuse an instance that is not a single unit.

    The kit draws one mismatch sample for each instance, so an instance with m or nx other than 1 is a merged
    array, which counting it as several units would hide.
    """
    for value in values:
        key, _, setting = value.partition("=")
        if key.lower() not in MULTIPLIERS:
            continue
        try:
            single = float(setting.strip("'\"{}")) == 1
        except ValueError:
            single = False
        if not single:
            raise Multiplied(f"line {number}: {name} has {value}, so it is not a single unit")


def expectation(text):
    try:
        nets, number = text.split("=")
        collector, emitter = nets.split(",")
        return (collector.lower(), emitter.lower()), int(number)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text} is not COLLECTOR,EMITTER=COUNT") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Count npn13G2 units by collector and emitter net.")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--expect", type=expectation, action="append", required=True, metavar="COLLECTOR,EMITTER=COUNT")
    arguments = parser.parse_args(argv)

    try:
        units = count(arguments.netlist.read_text())
    except OSError as error:
        print(f"npn13G2 count: cannot read {arguments.netlist}: {error.strerror}")
        return 1
    except (Unreadable, UnicodeDecodeError) as error:
        print(f"npn13G2 count: {arguments.netlist} is garbled: {error}")
        return 1
    except Multiplied as error:
        print(f"npn13G2 count: {arguments.netlist} is refused: {error}")
        return 1

    expected = dict(arguments.expect)
    wrong = []
    for (collector, emitter), number in sorted(expected.items()):
        if units[collector, emitter] != number:
            wrong.append(f"collector {collector} and emitter {emitter}: {units[collector, emitter]}, expected {number}")
    for (collector, emitter), number in sorted(units.items()):
        if (collector, emitter) not in expected:
            wrong.append(f"collector {collector} and emitter {emitter}: {number}, expected none")
    for line in wrong:
        print(f"npn13G2 units with {line}")
    if wrong:
        return 1
    print("npn13G2 units: " + ", ".join(f"{units[key]} on {key[0]}" for key in sorted(expected)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
