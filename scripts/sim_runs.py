import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/didt.toml"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def simulate(benches, corner, out, jobs, samples=0, at=None, config=CONFIG):
    """Run benches through signoff sim and return the folder that holds one folder per bench."""
    command = ["signoff", "sim", config, *benches, "--corner", corner, "--samples", str(samples),
               "--out", str(out), "-j", str(jobs)]
    if at:
        command += ["--at", at]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"{' '.join(command)} exited {result.returncode}\n{result.stdout}{result.stderr}")
    return ROOT / out / "spec", command


def read_table(path, columns):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path} is empty")
    header = lines[0]
    missing = [name for name in columns if name not in header]
    if missing:
        raise ValueError(f"{path} has no column {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(header):
            raise ValueError(f"{path} line {number} has {len(line)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in line])
        except ValueError as error:
            raise ValueError(f"{path} line {number} is not numeric") from error
    if len(rows) < 2:
        raise ValueError(f"{path} holds {len(rows)} rows")
    return {name: [row[header.index(name)] for row in rows] for name in columns}


def read_pairs(path):
    """Both columns of a two-column wrdata file without names."""
    xs, ys = [], []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise ValueError(f"{path} line {number} has {len(fields)} fields, expected 2")
        try:
            xs.append(float(fields[0]))
            ys.append(float(fields[1]))
        except ValueError as error:
            raise ValueError(f"{path} line {number} is not numeric") from error
    if len(xs) < 2:
        raise ValueError(f"{path} holds {len(xs)} rows")
    return xs, ys


def read_figure(text, name):
    """The one number that a deck or post script printed as 'name = number'."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", re.MULTILINE)
    found = pattern.findall(text)
    if len(found) != 1:
        raise ValueError(f"{name} printed {len(found)} times, expected once")
    if not re.fullmatch(NUMBER, found[0]):
        raise ValueError(f"{name} = {found[0]} is not a number")
    return float(found[0])


def falling_crossing(times, values, level):
    """Time of the first fall through level, interpolated between samples."""
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        if before > level >= after:
            fraction = (before - level) / (before - after)
            return times[index - 1] + fraction * (times[index] - times[index - 1])
    raise ValueError(f"no fall through {level}")


def load_config(path=CONFIG):
    """The configuration with its included files merged, rows and corners appended."""
    path = ROOT / path
    data = tomllib.loads(path.read_text())
    included = data.pop("include", [])
    for name in [included] if isinstance(included, str) else included:
        part = load_config(name)
        for key, value in part.items():
            if isinstance(value, list) and isinstance(data.get(key), list):
                data[key] = data[key] + value
            else:
                data.setdefault(key, value)
    return data


def netlist_note(config):
    """Which blocks a run simulates from layout and which from schematic."""
    cells = config.get("library", {}).get("cells", [])
    drawn = {cell["name"] for cell in config.get("cell", []) if cell.get("layout")}
    if not cells:
        raise ValueError("the configuration lists no library cells")
    kept = [name for name in cells if name not in drawn]
    if not drawn:
        return "schematic only"
    if not kept:
        return "extracted layouts of every drawn cell"
    return f"extracted layouts, {', '.join(kept)} from the schematic"
