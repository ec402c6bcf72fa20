"""Electrical characteristics table of the datasheet, one column a corner, from a sign-off run.

    python3 -m zapkhn.datasheet SPEC [CONFIG]

SPEC is the spec folder of a whole sign-off run (build/signoff/zapkhn/spec), CONFIG the
configuration that ran it (signoff/zapkhn.toml). Prints a Markdown table on stdout.
"""

import csv
import sys
import tomllib
from pathlib import Path

from zapkhn.plots import netlist

CORNERS = ["typ", "ss", "ff", "ss_hot", "ff_cold"]

# command benches whose figures come from the model or from the routed sequencer
SOURCES = {"model": "model", "model_wake": "model", "seqbench": "model", "flow": "extracted"}


def rows_of(config):
    """Each [[spec]] row of a configuration and the files it includes, in order."""
    data = tomllib.loads(config.read_text())
    rows = []
    if "include" in data:
        for name in [data["include"]] if isinstance(data["include"], str) else data["include"]:
            rows += rows_of(Path(name))
    return rows + data.get("spec", [])


def source(spec, bench, corner):
    """model, extracted or schematic, from what the run of the bench at the corner simulated."""
    if bench in SOURCES:
        return SOURCES[bench]
    folders = sorted((spec / bench).glob(f"{corner}_sample_*")) or [spec / bench / corner]
    return "schematic" if netlist(folders[0]) == "schematic" else "extracted"


def table(spec, config):
    # a mismatch row gives its corner first, then the statistic, and one value for each side
    values = {}
    with open(spec / "values.csv", newline="") as file:
        for record in csv.DictReader(file):
            corner = record["where"].split(",")[0].strip()
            if corner in CORNERS:
                values.setdefault((record["row"], corner), set()).add(float(record["value"]))
    lines = ["| row | figure | unit | limit | " + " | ".join(CORNERS) + " | source |",
             "|---|---|---|---|" + "---|" * len(CORNERS) + "---|"]
    for row in rows_of(config):
        found = {corner: values.get((row["name"], corner)) for corner in CORNERS}
        ran = [corner for corner in CORNERS if found[corner]]
        if not ran:
            raise SystemExit(f"datasheet: {row['name']} has no value in {spec / 'values.csv'}")
        bench = row["figure"].split(".")[0]
        kinds = sorted({source(spec, bench, corner) for corner in ran})
        limit = " to ".join(str(row[key]) for key in ("min", "max") if key in row)
        if "min" in row and "max" not in row:
            limit = f"at least {row['min']}"
        elif "max" in row and "min" not in row:
            limit = f"at most {row['max']}"
        if row.get("stretch"):
            limit += " (stretch)"
        cells = [" to ".join(f"{value:.4g}" for value in sorted(found[corner])) if found[corner] else ""
                 for corner in CORNERS]
        lines.append(f"| {row['name']} | {row['figure']} | {row.get('unit', '')} | {limit} | "
                     + " | ".join(cells) + f" | {', '.join(kinds)} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) not in (1, 2):
        raise SystemExit(__doc__)
    print(table(Path(argv[0]), Path(argv[1] if len(argv) == 2 else "signoff/zapkhn.toml")))


if __name__ == "__main__":
    main(sys.argv[1:])
