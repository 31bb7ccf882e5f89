#!/usr/bin/env python3
"""Copy the specification table of the last whole signoff run into README.md.

signoff's Status column says "on the schematic" whenever any block of a bench
is a schematic. Every leaf is drawn, so such a row fails here. The Status
column is rewritten to say where each row's figure comes from: every leaf
extracted, the model, the logic bench or the flow. The verdict (met, missed,
measured, not measured) is signoff's, unchanged.
"""

import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "build/signoff/autonul/spec/table.md"
README = ROOT / "README.md"
CONFIG = ROOT / "signoff/autonul.toml"
BEGIN = "<!-- results: written by doc/results.py -->"
END = "<!-- end of results -->"

# Where a bench's figure comes from, for the benches that are not ngspice decks.
SOURCE = {
    "model": "model",
    "agree": "model against every leaf extracted",
    "agree_shift": "model against every leaf extracted",
    "logic": "logic bench",
    "flow": "flow",
}
EXTRACTED = "every leaf extracted"

VERDICT = re.compile(r"^(met|missed|measured|not measured)(?: on the schematic)?( \(stretch\))?$")


def specs(config_path):
    """Map each row's about text to its bench, from the configuration and the locked limits."""
    config = tomllib.loads(config_path.read_text())
    rows = list(config.get("spec", []))
    include = config.get("include", [])
    for name in [include] if isinstance(include, str) else include:
        rows += tomllib.loads((ROOT / name).read_text()).get("spec", [])
    decks = {bench["name"] for bench in config.get("bench", []) if "deck" in bench}
    found = {}
    for row in rows:
        bench = row["figure"].split(".", 1)[0]
        if bench in decks:
            found[row["about"]] = EXTRACTED
        elif bench in SOURCE:
            found[row["about"]] = SOURCE[bench]
        else:
            raise ValueError(f"row {row['name']}: bench {bench} is neither a deck nor a known part")
    return found


def status(cell, source):
    match = VERDICT.match(cell.strip())
    if not match:
        raise ValueError(f"unknown status {cell!r}")
    verdict, stretch = match.group(1), match.group(2) or ""
    if "on the schematic" in cell and source != SOURCE["logic"] and source != SOURCE["flow"]:
        raise ValueError(f"a leaf ran from its schematic: {cell!r}")
    if verdict == "not measured":
        return f"not measured: {source} not built{stretch}"
    return f"{verdict}, {source}{stretch}"


def rewrite(table, sources):
    lines = table.strip().splitlines()
    if len(lines) < 3 or not lines[0].startswith("| Row |"):
        raise ValueError("not a signoff specification table")
    head = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if head[-1] != "Status":
        raise ValueError("the table's last column is not Status")
    out = lines[:2]
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != len(head):
            raise ValueError(f"row with {len(cells)} cells, header has {len(head)}: {line}")
        if cells[0] not in sources:
            raise ValueError(f"row not in the configuration: {cells[0]}")
        cells[-1] = status(cells[-1], sources[cells[0]])
        out.append("| " + " | ".join(cells) + " |")
    return out


def section(lines):
    intro = ("Figures from `signoff run signoff/autonul.toml`, the whole run at "
             "every corner, temperature and mismatch sample. The Status column "
             "says where each figure comes from: \"every leaf extracted\" means that "
             "all ten leaves ran as extracted from their layouts (capacitance only), "
             "with the top level's route capacitors taken from the floorplan, since "
             "the top level itself is not drawn. A row with no limit has no worst "
             "value, so read its Least and Greatest columns.")
    return "\n".join([BEGIN, "", intro, "", *lines, "", END])


def main():
    if not TABLE.is_file():
        sys.exit(f"results: {TABLE} is missing; run signoff run signoff/autonul.toml first")
    try:
        lines = rewrite(TABLE.read_text(), specs(CONFIG))
    except ValueError as err:
        sys.exit(f"results: {err}")
    text = README.read_text()
    if BEGIN not in text:
        sys.exit("results: README.md has no place for the results")
    head, rest = text.split(BEGIN, 1)
    if END not in rest:
        sys.exit("results: README.md has the start marker without the end marker")
    tail = rest.split(END, 1)[1]
    README.write_text(head + section(lines) + tail)


if __name__ == "__main__":
    main()
