import csv
import pathlib
import re
import sys

stage = sys.argv[1]
folder = pathlib.Path(sys.argv[2])
corners = ["tt", "slow_cold", "fast_hot"]
figure = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*")
per_tone = re.compile(r"^(lp_thd_dbc|lp_error_db|lp_dc_na)_([0-9]+)na")


def read(log):
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = figure.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return found


def runs(where, count):
    logs = sorted(where.glob("spec/linearity/*/run.log"))
    if len(logs) != count:
        sys.exit(f"{where}: {len(logs)} run logs, expected {count}")
    for log in logs:
        corner = [name for name in corners if log.parent.name.startswith(name + "_")]
        if len(corner) != 1:
            sys.exit(f"{log}: no corner in the run's name")
        cells = (log.parent / "cells.spice").read_text(errors="replace")
        core = "extracted" if "* nb_core, extracted by Magic" in cells else "schematic"
        yield corner[0], core, read(log), log


def need(found, names, log):
    missing = [name for name in names if name not in found]
    if missing:
        sys.exit(f"{log}: no {', '.join(missing)}")


def tones(found):
    table = {}
    for name, value in found.items():
        match = per_tone.match(name)
        if match:
            table.setdefault(int(match.group(2)), {})[match.group(1)] = value
    return table


if stage == "sweep":
    sigma = dict(item.split("=") for item in sys.argv[3:])
    rows = []
    usable = []
    for corner, core, found, log in runs(folder / "sweep", 12):
        need(found, ["code_pins", "gm3_tail_na", "f0_khz", "lp_thd_dbc_300na", "input_40dbc_na", "input_40dbc_thd_dbc"], log)
        code = int(found["code_pins"])
        for amplitude, values in sorted(tones(found).items()):
            need(values, ["lp_thd_dbc"], log)
            rows.append([code, corner, amplitude, f"{values['lp_thd_dbc']:.2f}", f"{found['f0_khz']:.3f}",
                         f"{found['input_40dbc_na']:.1f}", f"{found['input_40dbc_thd_dbc']:.2f}", core])
        tail = found["gm3_tail_na"]
        usable.append([code, corner, f"{tail:.1f}", sigma[corner], f"{tail - 3 * float(sigma[corner]):.1f}"])
    rows.sort(key=lambda row: (row[0], row[1], row[2]))
    usable.sort()
    with open(folder / "linearity.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["code", "corner", "amplitude_na", "lp_thd_dbc", "f0_khz", "input_40dbc_na", "thd_at_input_dbc", "core"])
        writer.writerows(rows)
    with open(folder / "usable.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["code", "corner", "gm3_tail_na", "sigma_na", "usable_na"])
        writer.writerows(usable)
    print(f"{folder / 'linearity.csv'}: {len(rows)} tones")
    print(f"{folder / 'usable.csv'}: {len(usable)} codes and corners")
else:
    rows = []
    for name in corners:
        for corner, core, found, log in runs(folder / "forced" / name, 2):
            need(found, ["forced_na", "f0_khz"], log)
            measured = tones(found)
            if len(measured) != 1:
                sys.exit(f"{log}: {len(measured)} tones, expected one")
            amplitude, values = measured.popitem()
            need(values, ["lp_error_db", "lp_dc_na"], log)
            thd = values.get("lp_thd_dbc")
            held = thd is not None and abs(values["lp_error_db"]) <= 1
            rows.append([corner, f"{found['forced_na']:.1f}", amplitude, "none" if thd is None else f"{thd:.2f}",
                         f"{values['lp_error_db']:.3f}", f"{values['lp_dc_na']:.1f}", f"{found['f0_khz']:.3f}", "yes" if held else "no", core])
    with open(folder / "forced.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["corner", "forced_na", "amplitude_na", "lp_thd_dbc", "lp_error_db", "lp_dc_na", "f0_khz", "lowpass_held", "core"])
        writer.writerows(rows)
    print(f"{folder / 'forced.csv'}: {len(rows)} runs")
    for row in rows:
        print(",".join(str(item) for item in row))
