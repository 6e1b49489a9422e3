"""Merges the parallel copies of each kit transistor in an extracted netlist into one instance with m."""

import sys
from pathlib import Path

SIDES = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SCALE = {"k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    if text[-1:].lower() in SCALE:
        return float(text[:-1]) * SCALE[text[-1].lower()]
    return float(text)


def transistor(words):
    """Terminals, model and parameters of a kit transistor line, or None for any other line."""
    if len(words) < 6 or words[0][0] not in "xX" or not words[5].startswith("sky130_fd_pr__") or "fet" not in words[5]:
        return None
    values = {}
    for word in words[6:]:
        name, equals, value = word.partition("=")
        if not equals or not value:
            raise ValueError(f"unreadable parameter {word!r} in: {' '.join(words)}")
        values[name.lower()] = value
    if "w" not in values or "l" not in values:
        raise ValueError(f"transistor without w or l: {' '.join(words)}")
    return words[1:5], words[5], values


def merged(lines):
    """The netlist with each group of parallel transistors as one instance, junction areas and perimeters kept."""
    groups = {}
    out = []
    for line in lines:
        found = transistor(line.split())
        if found is None:
            out.append(line)
            continue
        (drain, gate, source, body), model, values = found
        if "m" in values or "mult" in values:
            out.append(line)
            continue

        # a copy drawn with drain and source the other way round is the same device
        if source < drain:
            drain, source = source, drain
            values = {SIDES.get(name, name): value for name, value in values.items()}
        key = (drain, gate, source, body, model, values["w"], values["l"])
        if key not in groups:
            groups[key] = {"name": line.split()[0], "count": 0, "sums": dict.fromkeys(SIDES, 0.0)}
            out.append(key)
        group = groups[key]
        group["count"] += 1
        for name in SIDES:
            group["sums"][name] += number(values.get(name, "0"))

    text = []
    for item in out:
        if isinstance(item, str):
            text.append(item)
            continue
        group = groups[item]
        drain, gate, source, body, model, width, length = item
        count = group["count"]
        sides = " ".join(f"{name}={group['sums'][name] / count:.6g}" for name in SIDES)
        copies = f" m={count}" if count > 1 else ""
        text.append(f"{group['name']} {drain} {gate} {source} {body} {model} w={width} l={length} {sides}{copies}")
    return text


def main(source, target):
    lines = Path(source).read_text().splitlines()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    note = f"* {Path(source).name} with parallel transistors merged, written by tools/merge_parallel.py"
    Path(target).write_text("\n".join([note, *merged(lines)]) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge_parallel.py EXTRACTED MERGED")
    main(*sys.argv[1:])
