import concurrent.futures
import pathlib
import re
import shutil
import subprocess
import sys

from measure_cases import CASES

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASE_FOLDER = ROOT / "tests/cases"
KNOWN_MISSES = ROOT / "tests/known_misses"
WORK = ROOT / "build/tests"
# the includes that bring in the circuit, which a stand-in replaces
CELL_INCLUDES = (".include $ROOT/cells/", ".include $ROOT/benches/cascade_cells.spice")
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")


def stand_in(case, folder):
    text = "\n".join((CASE_FOLDER / name).read_text() for name in case.get("stand_in", ["ideal_top.spice"]))
    for key, value in case.get("params", {}).items():
        text, count = re.subn(rf"\b{key}=[^ \n]+", f"{key}={value}", text, count=1)
        if count != 1:
            raise ValueError(f"{case['name']}: no parameter {key} in the stand-in")
    path = folder / "stand_in.spice"
    path.write_text(text)
    return path


def deck(case, folder, cell_file):
    bench_file = f"benches/{case['bench']}.sp"
    text = (ROOT / bench_file).read_text()
    for included, old, new in case.get("edit", []):
        if included == bench_file:
            if old not in text:
                raise ValueError(f"{case['name']}: {included} has no '{old}'")
            text = text.replace(old, new)
            continue
        source = (ROOT / included).read_text()
        if old not in source:
            raise ValueError(f"{case['name']}: {included} has no '{old}'")
        copy = folder / pathlib.Path(included).name
        copy.write_text(source.replace(old, new))
        text = text.replace(f".include $ROOT/{included}", f".include {copy}")
    lines = [line for line in text.splitlines() if not line.startswith(CELL_INCLUDES)]
    lines.insert(1, f".include {cell_file}")
    path = folder / f"{case['bench']}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def figures(log):
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return found


def run(case):
    folder = WORK / case["name"]
    folder.mkdir(parents=True, exist_ok=True)
    cell_file = stand_in(case, folder)
    deck_file = deck(case, folder, cell_file)
    config = folder / f"measure_{case['name']}.toml"
    config.write_text(
        'include = "signoff/biquad.limits.toml"\n'
        f'[[bench]]\nname = "{case["bench"]}"\ndeck = "{deck_file.relative_to(ROOT)}"\n'
    )
    out = folder / "sim"
    shutil.rmtree(out, ignore_errors=True)
    subprocess.run(
        ["signoff", "sim", str(config.relative_to(ROOT)), case["bench"], "--corner", "tt", "--out", str(out)],
        cwd=ROOT, capture_output=True, text=True, check=False,
    )
    logs = sorted(out.glob("**/run.log"))
    if not logs:
        return [f"no run log for {case['name']}"]
    found = figures(logs[-1].read_text(errors="replace"))
    problems = []
    for name, bounds in case["expect"].items():
        value = found.get(name)
        if bounds is None:
            if value is not None:
                problems.append(f"{name} = {value} was printed but must be missing")
        elif value is None:
            problems.append(f"{name} is missing")
        elif not bounds[0] <= value <= bounds[1]:
            problems.append(f"{name} = {value:.6g}, expected {bounds[0]} to {bounds[1]}")
    return problems


def main():
    misses = set()
    if KNOWN_MISSES.exists():
        misses = {line.split()[0] for line in KNOWN_MISSES.read_text().splitlines() if line.strip() and not line.startswith("#")}
    # names on the command line choose cases by prefix
    chosen = [case for case in CASES if not sys.argv[1:] or any(case["name"].startswith(prefix) for prefix in sys.argv[1:])]
    if not chosen:
        print("no case matches " + " ".join(sys.argv[1:]))
        return 1
    with concurrent.futures.ThreadPoolExecutor(max_workers=4) as pool:
        results = dict(zip((case["name"] for case in chosen), pool.map(run, chosen)))
    passed = failed = unexpected = 0
    for name, problems in results.items():
        if problems:
            failed += 1
            listed = name in misses
            unexpected += not listed
            print(f"FAIL {name}{' (listed miss)' if listed else ''}: " + "; ".join(problems))
        else:
            passed += 1
            print(f"ok   {name}")
    print(f"{passed} passed, {failed} failed")
    return 1 if unexpected else 0


if __name__ == "__main__":
    sys.exit(main())
