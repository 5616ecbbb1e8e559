"""Rows table of the datasheet."""

import argparse
import csv
import shlex
import sys
import tomllib
from pathlib import Path

COLUMNS = ("row", "where", "value", "unit")
HEADER = ("Row", "Limit", "Figure", "Margin", "Corner", "Source", "Bench")
# benches whose figures do not come from transistors
NOT_TRANSISTORS = {"model": "model", "seq": "logic", "flow": "logic"}


class DatasheetError(ValueError):
    """A sign-off output or configuration is missing or cannot be read."""


def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"configuration {path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from error


def load_config(path, root=Path(".")):
    """A configuration merged with the files that it includes."""
    config = read_toml(path)
    includes = config.pop("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        included = load_config(root / name, root)
        for key, value in included.items():
            if isinstance(value, list):
                config[key] = value + config.get(key, [])
            elif isinstance(value, dict):
                config[key] = {**value, **config.get(key, {})}
            else:
                config.setdefault(key, value)
    return config


def read_values(path):
    """Rows of a sign-off values.csv: row, where, value (float) and unit."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"values file {path} is missing")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not set(COLUMNS) <= set(reader.fieldnames):
            raise DatasheetError(f"{path} lacks the columns {', '.join(COLUMNS)}")
        records = []
        for number, record in enumerate(reader, start=2):
            if None in record or any(record[column] is None for column in COLUMNS):
                raise DatasheetError(f"{path}:{number}: wrong number of fields")
            try:
                value = float(record["value"])
            except ValueError as error:
                raise DatasheetError(
                    f"{path}:{number}: {record['row']} has no number in {record['value']!r}"
                ) from error
            records.append({"row": record["row"], "where": record["where"].strip(),
                            "value": value, "unit": record["unit"]})
    if not records:
        raise DatasheetError(f"{path} holds no rows")
    return records


def read_pending(path, name):
    """Names of the rows that the pending list holds for one configuration."""
    path = Path(path)
    if not path.is_file():
        return set()
    rows = set()
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        key = fields[0].split(":")
        if len(key) == 3 and key[0] == name and key[1] == "spec":
            rows.add(key[2])
    return rows


def split_where(where, corners):
    """Corner and the rest of a values.csv 'where' ('tt temp=85', 'tt, sigma of 30 samples')."""
    head = where.replace(",", " ").split()
    if not head or head[0] not in corners:
        raise DatasheetError(f"no known corner in {where!r}")
    return head[0], where[len(head[0]):].strip(" ,")


def margin(spec, value):
    """Signed distance from the binding limit, positive when the row is met."""
    sides = []
    if "min" in spec:
        sides.append(value - spec["min"])
    if "max" in spec:
        sides.append(spec["max"] - value)
    if not sides:
        raise DatasheetError(f"row {spec['name']} has no limit")
    return min(sides)


def number(value, signed=False):
    if value == 0:
        return "0"
    return f"{value:+.4g}" if signed else f"{value:.4g}"


def quantity(value, unit, signed=False):
    text = number(value, signed)
    if unit == "pass":
        return text if signed else f"{text} (pass)"
    return f"{text} {unit}"


def limit_text(spec):
    unit = spec.get("unit", "")
    if "min" in spec and "max" in spec:
        text = f"{number(spec['min'])} to {quantity(spec['max'], unit)}"
    elif "min" in spec:
        text = f"at least {quantity(spec['min'], unit)}"
    else:
        text = f"at most {quantity(spec['max'], unit)}"
    return text + " (stretch)" if spec.get("stretch") else text


def held_cells(folder):
    """Cells that a bench's run held, and whether each was extracted, from its cells.spice."""
    listings = sorted(Path(folder).glob("**/cells.spice"))
    if not listings:
        raise DatasheetError(f"{folder} holds no cells.spice to tell what was simulated")
    held = {}
    for line in listings[0].read_text().splitlines():
        if not line.startswith("* ") or line.startswith("* The cells of"):
            continue
        name, _, note = line[2:].partition(",")
        held[name.strip()] = "extracted" in note
    return held


def source_of(bench, config, run):
    """Extracted core, schematic, model or logic, for the figures of one bench.

    The netlist column of values.csv says schematic for every row of a models
    configuration, even where a [[cell]] layout key made the bench simulate the
    extracted core, so the source is taken from the bench's own cells.spice and
    checked against the configuration's layout keys instead.
    """
    if bench in NOT_TRANSISTORS:
        return NOT_TRANSISTORS[bench]
    held = held_cells(run / "spec" / bench)
    drawn = {cell["name"] for cell in config.get("cell", []) if "layout" in cell}
    extracted = sorted(name for name, done in held.items() if done)
    for name in drawn & held.keys():
        if not held[name]:
            raise DatasheetError(f"bench {bench} held {name} from its schematic, "
                                 "though the configuration gives it a layout")
    if not extracted:
        return "schematic"
    if extracted == ["midlos_core"]:
        return "extracted core"
    return "extracted " + ", ".join(extracted)


def table_rows(run, config, pending):
    """One entry for every row at every corner, figures first in corner order."""
    corners = [corner["name"] for corner in config.get("corner", [])]
    if not corners:
        raise DatasheetError("the configuration names no corner")
    specs = config.get("spec", [])
    names = {spec["name"] for spec in specs}
    records = read_values(run / "spec" / "values.csv")
    for record in records:
        if record["row"] not in names:
            raise DatasheetError(f"values.csv row {record['row']!r} is not in the configuration")
    sources = {}
    entries = []
    for spec in specs:
        bench = spec["figure"].split(".")[0]
        unit = spec.get("unit", "")
        found = [record for record in records if record["row"] == spec["name"]]
        expected = spec.get("corners", corners)
        for record in found:
            if record["unit"] != unit:
                raise DatasheetError(f"{spec['name']} is in {record['unit']!r} in values.csv "
                                     f"and in {unit!r} in the configuration")
        found.sort(key=lambda record: corners.index(split_where(record["where"], corners)[0]))
        for record in found:
            corner, detail = split_where(record["where"], corners)
            if bench not in sources:
                sources[bench] = source_of(bench, config, run)
            entries.append({
                "row": spec["name"], "limit": limit_text(spec),
                "figure": quantity(record["value"], unit),
                "margin": quantity(margin(spec, record["value"]), unit, signed=True),
                "corner": f"{corner} ({detail})" if detail else corner,
                "source": sources[bench], "bench": bench})
        measured = {split_where(record["where"], corners)[0] for record in found}
        for corner in expected:
            if corner in measured:
                continue
            state = "not measured" if (run / "spec" / bench).is_dir() else "not built"
            if spec["name"] in pending:
                state += ", pending"
            entries.append({
                "row": spec["name"], "limit": limit_text(spec), "figure": state,
                "margin": "", "corner": corner,
                "source": NOT_TRANSISTORS.get(bench, ""), "bench": bench})
    return entries


def render(entries, command, run_name):
    lines = [f".. Generated by {command} from the {run_name}.", "",
             ".. list-table::", "   :header-rows: 1", ""]
    for cells in [HEADER] + [
            (f"``{entry['row']}``", entry["limit"], entry["figure"], entry["margin"],
             entry["corner"], entry["source"], f"``{entry['bench']}``") for entry in entries]:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}".rstrip() for cell in cells[1:]]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="rows table of the midlos datasheet")
    parser.add_argument("run", help="sign-off output folder of one configuration")
    parser.add_argument("output", help="rst file to write")
    parser.add_argument("--run", dest="run_name", required=True, help="name of the run")
    parser.add_argument("--config", help="configuration (default signoff/<folder name>.toml)")
    parser.add_argument("--pending", default="signoff/pending")
    arguments = sys.argv[1:] if argv is None else argv
    options = parser.parse_args(arguments)
    run = Path(options.run)
    config_path = Path(options.config or f"signoff/{run.name}.toml")
    try:
        config = load_config(config_path)
        name = config.get("name", config_path.stem)
        pending = read_pending(options.pending, name)
        print(f"datasheet: reading {run / 'spec' / 'values.csv'} against {config_path}")
        entries = table_rows(run, config, pending)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    command = shlex.join(["python3", "-m", "midlos.datasheet"] + arguments)
    Path(options.output).write_text(render(entries, command, options.run_name))
    figures = sum(1 for entry in entries if entry["margin"])
    print(f"datasheet: wrote {len(entries)} entries, {figures} with a figure, "
          f"to {options.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
