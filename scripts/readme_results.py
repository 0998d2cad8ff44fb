"""Writes the results table of README.md from a sign-off run's values.csv."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

BEGIN = "<!-- results: written by scripts/readme_results.py; edit the script, not this table -->"
END = "<!-- end of results -->"


class ResultsError(Exception):
    pass


def read_config(config):
    # the included limits first, so the specification's rows lead the project's own
    data = tomllib.loads(Path(config).read_text())
    specs, drawn = {}, []
    if "include" in data:
        specs, drawn = read_config(data["include"])
    for spec in data.get("spec", []):
        specs[spec["name"]] = spec
    drawn += [cell["name"] for cell in data.get("cell", []) if cell.get("layout")]
    return specs, drawn


def read_specs(config):
    specs, drawn = read_config(config)
    if not specs:
        raise ResultsError(f"{config} names no rows")
    return specs, drawn


def read_values(path):
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit", "netlist"} <= set(
                reader.fieldnames):
            raise ResultsError(f"{path} lacks the columns row, where, value, unit, netlist")
        for number, record in enumerate(reader, 2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise ResultsError(f"{path}:{number}: cannot read value {record['value']!r}")
            values.setdefault(record["row"], []).append(
                (value, record["where"], record["unit"], record["netlist"]))
    if not values:
        raise ResultsError(f"{path} holds no figures")
    return values


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return " and ".join(parts)


def worst(spec, figures):
    # the figure nearest its bound; for a window, the one with the least margin to either side
    def margin(figure):
        value = figure[0]
        sides = []
        if "max" in spec:
            sides.append(spec["max"] - value)
        if "min" in spec:
            sides.append(value - spec["min"])
        return min(sides)
    return min(figures, key=margin)


def table(specs, drawn, values, label):
    names = [f"`{name}`" for name in drawn]
    if len(names) > 1:
        extracted = ", ".join(names[:-1]) + f" and {names[-1]} were simulated from their extracted layouts"
    else:
        extracted = f"{names[0] if names else 'no block'} was simulated from its extracted layout"
    lines = [BEGIN, "",
             f"Figures of the {label}, worst over its corners and samples. The netlist column is "
             "signoff's own word for the run, which says schematic wherever any block of the run "
             f"is simulated from its schematic. In this run {extracted}, "
             "and every other block from its schematic.", "",
             "| row | about | worst | where | netlist | limit |",
             "|---|---|---|---|---|---|"]
    for name, spec in specs.items():
        if name not in values:
            lines.append(f"| `{name}` | {spec.get('about', '')} | not run | | | {limit_text(spec)} |")
            continue
        value, where, unit, netlist = worst(spec, values[name])
        stretch = " (stretch)" if spec.get("stretch") else ""
        lines.append(f"| `{name}`{stretch} | {spec.get('about', '')} | {f'{value:.4g} {unit}'.strip()} | "
                     f"{where} | {netlist} | {limit_text(spec)} |")
    lines += ["", END]
    return "\n".join(lines)


def replace_section(text, section):
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise ResultsError("README.md must hold the results markers once each, in order")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    return head + section + tail


def main(argv=None):
    parser = argparse.ArgumentParser(prog="readme_results")
    parser.add_argument("--values", default="build/signoff/gleam_antenna/spec/values.csv")
    parser.add_argument("--config", default="signoff/gleam_antenna.toml")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--label", required=True, help="the run, as the table names it")
    args = parser.parse_args(argv)
    try:
        specs, drawn = read_specs(args.config)
        section = table(specs, drawn, read_values(args.values), args.label)
        readme = Path(args.readme)
        readme.write_text(replace_section(readme.read_text(), section))
    except (ResultsError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"readme_results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
