import argparse
import cmath
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent

BLOCK_CELLS = [
    "cells/nb_gm_fixed.spice",
    "cells/nb_gm_resistor.spice",
    "cells/nb_gm_tuned.spice",
    "cells/nb_ota.spice",
    "cells/nb_ota_single.spice",
    "cells/nb_cascode_bias.spice",
    "cells/nb_unit.spice",
    "cells/nb_unit_fast.spice",
]
MODEL_SOURCES = ["model/nb_biquad_paths.sv", "model/nb_biquad.sv", "model/nb_biquad_measure.sv"]

PATHS = [
    "gm0_v0",
    "gm1_v1", "gm1_hp", "gm1_bs", "gm1_ap",
    "gm2_v2", "gm2_bp", "gm2_v0", "gm2_ap",
    "gm3_bs", "gm3_ap", "gm3_v0", "gm3_lp",
]
FORCED_NODES = ["v0", "sense", "v1", "v2"]
TRIM_CODES = 16
# the input step and the sample times of benches/model_trim.spice
TRIM_STEP = 2e-3
TRIM_TIMES = {"ib": 95e-6, "below": 145e-6, "above": 195e-6, "ib_late": 195e-6}
RECORD_TEMPERATURES = [-40, 0, 27, 55, 85]
RECORD_AMPLITUDES = [0.05e-6, 0.1e-6, 0.2e-6, 0.3e-6, 0.5e-6, 0.7e-6, 1e-6, 1.5e-6, 2e-6]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")


class BenchError(Exception):
    pass


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + " ".join(missing))
    return {name: os.environ[name] for name in names}


def header_at(text, temperature):
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if line.lower().startswith(".temp")]
    if len(found) != 1:
        raise BenchError(f"the corner header holds {len(found)} .temp lines, not one")
    lines[found[0]] = f".temp {temperature:g}"
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")


def run_ngspice(folder, name, text, outputs):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", deck.name, "-o", f"{name}.log"], cwd=folder,
                            capture_output=True, text=True)
    log = (folder / f"{name}.log").read_text(errors="replace") if (folder / f"{name}.log").exists() else ""
    errors = [line for line in (log + result.stdout + result.stderr).splitlines()
              if re.match(r"\s*error\b", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise BenchError(f"ngspice {name}: exit {result.returncode}; " + "; ".join(errors[:3]))
    for output in outputs:
        if not (folder / output).is_file() or (folder / output).stat().st_size == 0:
            raise BenchError(f"ngspice {name} wrote no {output}")
    return log + result.stdout


def read_columns(path, count):
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"no file {path.name}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines()):
        fields = line.split()
        if not fields:
            continue
        if number == 0 and not re.match(r"^[-+0-9.]", fields[0]):
            continue
        if len(fields) != count:
            raise BenchError(f"{path.name} line {number + 1}: {len(fields)} columns, not {count}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise BenchError(f"{path.name} line {number + 1}: not a number") from None
    if len(rows) < 2:
        raise BenchError(f"{path.name}: fewer than two rows")
    return rows


def interpolate_complex(rows, column, frequency):
    """Complex value of columns (column, column + 1) at frequency, linear in log frequency."""
    frequencies = [row[0] for row in rows]
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise BenchError(f"{frequency:g} Hz lies outside the analysis, {frequencies[0]:g} to {frequencies[-1]:g} Hz")
    for lower, upper in zip(rows, rows[1:]):
        if lower[0] <= frequency <= upper[0]:
            share = math.log(frequency / lower[0]) / math.log(upper[0] / lower[0])
            low = complex(lower[column], lower[column + 1])
            high = complex(upper[column], upper[column + 1])
            return low + (high - low) * share
    raise BenchError("frequencies are not ascending")


def path_lag(response_rows, index, frequency):
    """Transconductance at the lowest frequency and the lag tau that its phase gives at frequency."""
    low = complex(response_rows[0][1 + 2 * index], response_rows[0][2 + 2 * index])
    if abs(low) == 0:
        raise BenchError(f"path {PATHS[index]} has no transconductance")
    sign = 1 if low.real > 0 else -1
    value = interpolate_complex(response_rows, 1 + 2 * index, frequency) * sign
    phase = cmath.phase(value)
    return sign * abs(low), -phase / (2 * math.pi * frequency)


def transfer_tables(transfer_rows):
    """Path tables on the ramp's grid; the ramp's first and last points bound each table."""
    voltages = [row[1] for row in transfer_rows]
    steps = [high - low for low, high in zip(voltages, voltages[1:])]
    if min(steps) <= 0:
        raise BenchError("the drive ramp is not ascending")
    mean = (voltages[-1] - voltages[0]) / (len(voltages) - 1)
    if max(abs(step - mean) for step in steps) > 0.01 * mean:
        raise BenchError("the drive ramp's points are not equally spaced")
    step = round(mean, 6)
    grid = [round(voltages[0], 6) + step * index for index in range(len(voltages))]
    return {name: list(zip(grid, [row[2 + index] for row in transfer_rows])) for index, name in enumerate(PATHS)}


def series_branch(admittance, frequency):
    """Series R and C whose impedance equals 1/admittance at frequency."""
    impedance = 1 / admittance
    if impedance.imag >= 0:
        raise BenchError("the branch is not capacitive")
    return impedance.real, -1 / (2 * math.pi * frequency * impedance.imag)


def admittance(rows_by_node, driven, into, frequency):
    """Admittance into node 'into' when node 'driven' carries 1 V: minus the forcing source's current."""
    return -interpolate_complex(rows_by_node[driven], 1 + 2 * FORCED_NODES.index(into), frequency)


def node_parameters(rows_by_node, frequency):
    omega = 2 * math.pi * frequency
    r2, c2 = series_branch(admittance(rows_by_node, "v1", "v1", frequency), frequency)
    r3, c3 = series_branch(admittance(rows_by_node, "v2", "v2", frequency), frequency)
    # V0 and V0SENSE are one net in nb_top. The mutual term is taken from V0's drive, because V0SENSE's
    # drive carries Gm0's transconductance into V0 as well.
    joined = (admittance(rows_by_node, "v0", "v0", frequency) + admittance(rows_by_node, "sense", "sense", frequency)
              + 2 * admittance(rows_by_node, "v0", "sense", frequency))
    c0 = joined.imag / omega
    if c0 <= 0:
        raise BenchError("V0 shows no capacitance")
    return {"c0": c0, "c2": c2, "r2": r2, "c3": c3, "r3": r3}


def centre_estimate(gm, nodes):
    return math.sqrt(abs(gm["gm1_v1"] * gm["gm2_v2"] * gm["gm3_v0"] / gm["gm0_v0"]) / (nodes["c2"] * nodes["c3"])) / (2 * math.pi)


def parameters(transfer_rows, response_rows, rows_by_node, nominal):
    """Model parameters at the centre that the block figures themselves give, never the core's."""
    tables = transfer_tables(transfer_rows)
    frequency = nominal
    for _ in range(3):
        lags = {name: path_lag(response_rows, index, frequency) for index, name in enumerate(PATHS)}
        nodes = node_parameters(rows_by_node, frequency)
        frequency = centre_estimate({name: lag[0] for name, lag in lags.items()}, nodes)
    return {"frequency": frequency, "nodes": nodes, "lags": lags, "tables": tables}


def default_trim(text):
    """The default trim code, from benches/trim.spice."""
    found = re.findall(r"^\.param trim=(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1 or not re.fullmatch(r"[0-9]+", found[0]) or int(found[0]) >= TRIM_CODES:
        raise BenchError(f"benches/trim.spice names the default trim as {found}, not one code from 0 to {TRIM_CODES - 1}")
    return int(found[0])


def trim_table(found, default):
    """IB and the replica pair device's gm at each trim code, over their values at the default code."""
    currents = {}
    gms = {}
    for code in range(TRIM_CODES):
        names = [f"{quantity}_{code}" for quantity in TRIM_TIMES]
        missing = [name for name in names if name not in found]
        if missing:
            raise BenchError("the trim run printed no " + " ".join(missing))
        currents[code] = found[f"ib_{code}"]
        gms[code] = (found[f"above_{code}"] - found[f"below_{code}"]) / (2 * TRIM_STEP)
        if not (currents[code] > 0 and gms[code] > 0):
            raise BenchError(f"trim code {code} gives IB {currents[code]:g} A and gm {gms[code]:g} S, not both positive")
        if abs(found[f"ib_late_{code}"] / currents[code] - 1) > 1e-3:
            raise BenchError(f"IB at trim code {code} moves from {currents[code]:g} A to {found[f'ib_late_{code}']:g} A "
                             "after its first sample, so the bias has not settled")
    return {code: (currents[code] / currents[default], gms[code] / gms[default]) for code in range(TRIM_CODES)}


def write_parameters(path, model):
    lines = [f"# written by benches/model.py from block simulations, at {model['frequency']:.6g} Hz"]
    for name in ["c0", "c2", "r2", "c3", "r3"]:
        lines.append(f"{name} {model['nodes'][name]:.9e}")
    lines.append(f"trim_default {model['trim_default']}")
    for code, (current, gm) in sorted(model["trim"].items()):
        lines.append(f"trim {code} ib {current:.9e} gm {gm:.9e}")
    for name in PATHS:
        table = model["tables"][name]
        lines.append(f"path {name} tau {model['lags'][name][1]:.6e} points {len(table)}")
        lines.extend(f"{voltage:.6f} {current:.9e}" for voltage, current in table)
    path.write_text("\n".join(lines) + "\n")


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"garbled figure line: {line.strip()}") from None
    return found


def compile_model(folder):
    sources = [str(ROOT / source) for source in MODEL_SOURCES]
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", "measure.vvp"] + sources,
                            cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or result.stdout.strip() or result.stderr.strip():
        raise BenchError("iverilog: " + (result.stdout + result.stderr).strip()[:400])


def run_vvp(folder, parameter_file, arguments):
    result = subprocess.run(["vvp", "-n", "measure.vvp", f"+params={parameter_file.name}"] + arguments,
                            cwd=folder, capture_output=True, text=True)
    (folder / f"{parameter_file.stem}.model.log").write_text(result.stdout + result.stderr)
    return result


def run_model(folder, parameter_file, arguments, wanted):
    result = run_vvp(folder, parameter_file, arguments)
    found = figures(result.stdout)
    if result.returncode != 0 or any(name not in found for name in wanted):
        raise BenchError(f"model on {parameter_file.name}: exit {result.returncode}, "
                         f"missing {[name for name in wanted if name not in found]}")
    return found


def deck_head(env, temperature, title, includes):
    header = header_at(pathlib.Path(env["SIGNOFF_HEADER"]).read_text(), temperature)
    lines = [title, header, f".include {env['SIGNOFF_NETLIST']}"]
    lines += [f".include {ROOT / include}" for include in includes]
    return "\n".join(lines) + "\n"


def block_runs(env, folder, code, temperature):
    text = deck_head(env, temperature, "nerve-biquad model blocks", BLOCK_CELLS)
    text += f".param code={code}\n" + (ROOT / "benches/model_blocks.spice").read_text().replace("$ROOT", str(ROOT))
    run_ngspice(folder, "blocks", text, ["transfer.dat", "response.dat"])
    transfer = read_columns(folder / "transfer.dat", 2 + len(PATHS))
    response = read_columns(folder / "response.dat", 1 + 2 * len(PATHS))
    return transfer, response


def trim_runs(env, folder, temperature):
    """nb_bias at every trim code in one deck, each with its tail diode and a unit as the pair device's replica."""
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    text = deck_head(env, temperature, "nerve-biquad model trim", ["cells/nb_unit.spice", "benches/bias_load.spice"])
    text += (ROOT / "benches/model_trim.spice").read_text()
    control = [".control", "set num_threads=1", "set numdgt=12", "tran 0.5u 200u"]
    for code in range(TRIM_CODES):
        text += (f"Xtrim{code} vdd 0 vcm inp ib{code} vbn{code} dp{code} dn{code} nb_bias_replica trim={code}\n"
                 f"Vib{code} ib{code} vbn{code} 0\nVdp{code} dp{code} vcm 0\nVdn{code} dn{code} vcm 0\n")
        # each source carries minus its device's drain current
        control.append(f"let difference_{code} = i(Vdn{code}) - i(Vdp{code})")
        for quantity in ["ib", "ib_late"]:
            control.append(f"meas tran {quantity}_{code} find i(Vib{code}) at={TRIM_TIMES[quantity]:g}")
        for quantity in ["below", "above"]:
            control.append(f"meas tran {quantity}_{code} find difference_{code} at={TRIM_TIMES[quantity]:g}")
        control.append(f"print ib_{code} ib_late_{code} below_{code} above_{code}")
    text += "\n".join(control + [".endc", ".end"]) + "\n"
    found = figures(run_ngspice(folder, "trim", text, []))
    return trim_table(found, default_trim((ROOT / "benches/trim.spice").read_text()))


def admittance_runs(env, folder, code, temperature):
    text = deck_head(env, temperature, "nerve-biquad model node admittance", [])
    text += f".param code={code}\n" + (ROOT / "benches/model_admittance.spice").read_text().replace("$ROOT", str(ROOT))
    outputs = [f"admittance_{node}" for node in FORCED_NODES]
    run_ngspice(folder, "admittance", text, outputs)
    return {node: read_columns(folder / f"admittance_{node}", 1 + 2 * len(FORCED_NODES)) for node in FORCED_NODES}


def bench_lines(path):
    """A bench file's lines with its own relative includes written in, since the deck runs in another folder."""
    # ngspice reports a comment inside a control block's if as "missing if condition", so the
    # bench's own files come in without their comments, as signoff runs them.
    lines = []
    for text in path.read_text().splitlines():
        if text.lstrip().startswith("*"):
            continue
        words = text.split()
        if len(words) == 2 and words[0] == ".include" and not words[1].startswith(("/", "$")):
            lines += bench_lines(path.parent / words[1])
            continue
        lines.append(text)
    return lines


def core_run(env, folder, code):
    """The ac bench's own deck on the extracted core, which the netlist already holds."""
    lines = []
    for line in (ROOT / "benches/ac.sp").read_text().splitlines()[1:]:
        if line.strip().endswith("cells/nb_core.spice"):
            continue
        if line.startswith(".param code="):
            line = f".param code={code}"
        if line.startswith(".include $ROOT/benches/"):
            lines += bench_lines(ROOT / line.split("$ROOT/", 1)[1])
            continue
        lines.append(line.replace("$ROOT", str(ROOT)))
    text = deck_head(env, float(env["SIGNOFF_TEMP"]), "nerve-biquad model core response", []) + "\n".join(lines) + "\n"
    found = figures(run_ngspice(folder, "core", text, []))
    if "bp_f0_khz" not in found or "bp_q" not in found:
        raise BenchError("the core's ac run printed no band-pass centre")
    return found


def error_pct(model_khz, core_khz):
    if core_khz <= 0 or model_khz <= 0:
        raise BenchError("a band-pass centre is not positive")
    return abs(model_khz - core_khz) / core_khz * 100


def nominal_centre(code):
    return 100e3 * (5 + code) / 20


def characterise(env, folder, code, temperature, trim):
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    transfer, response = block_runs(env, folder, code, temperature)
    rows_by_node = admittance_runs(env, folder, code, temperature)
    model = parameters(transfer, response, rows_by_node, nominal_centre(code))
    model["trim"] = trim
    model["trim_default"] = default_trim((ROOT / "benches/trim.spice").read_text())
    parameter_file = folder / "parameters.txt"
    write_parameters(parameter_file, model)
    return model, parameter_file


def agreement(env):
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    code = 15
    temperature = float(env["SIGNOFF_TEMP"])
    trim = trim_runs(env, folder, temperature)
    model, parameter_file = characterise(env, folder, code, temperature, trim)
    compile_model(folder)
    found = run_model(folder, parameter_file, ["+mode=f0"], ["bp_f0_khz", "bp_q"])
    core = core_run(env, folder, code)
    lags = model["lags"]
    print(f"bp_f0_error_pct = {error_pct(found['bp_f0_khz'], core['bp_f0_khz']):.4f}")
    print(f"model_bp_f0_khz = {found['bp_f0_khz']:.4f}")
    print(f"model_bp_q = {found['bp_q']:.4f}")
    print(f"core_bp_f0_khz = {core['bp_f0_khz']:.4f}")
    print(f"core_bp_q = {core['bp_q']:.4f}")
    print(f"c2_pf = {model['nodes']['c2'] * 1e12:.4f}")
    print(f"c3_pf = {model['nodes']['c3'] * 1e12:.4f}")
    print(f"c0_pf = {model['nodes']['c0'] * 1e12:.4f}")
    for ota, path in [("gm0", "gm0_v0"), ("gm1", "gm1_v1"), ("gm2", "gm2_v2"), ("gm3", "gm3_v0")]:
        print(f"{ota}_us = {abs(lags[path][0]) * 1e6:.4f}")
        print(f"{ota}_tau_ns = {lags[path][1] * 1e9:.3f}")
    for code, (current, gm) in sorted(trim.items()):
        print(f"trim{code}_ib_ratio = {current:.5f}")
        print(f"trim{code}_gm_ratio = {gm:.5f}")


def records(env):
    """Long sweeps of the model at this corner, written to records.csv and thd.csv in the run folder."""
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    spiceinit(folder)
    compile_model(folder)
    frequencies = folder / "frequencies.txt"
    frequencies.write_text("".join(f"{1e3 * 10 ** (step / 20):.6g}\n" for step in range(81)))
    centre_lines = ["corner,temperature,code,bp_f0_khz,bp_q,estimate_khz"]
    response_lines = ["corner,code,output,frequency_hz,magnitude,phase_deg"]
    thd_lines = ["corner,code,amplitude_ua,tone_khz,lp_thd_dbc"]
    corner = env["SIGNOFF_CORNER"]
    corner_temperature = float(env["SIGNOFF_TEMP"])
    temperatures = sorted(set(RECORD_TEMPERATURES + [corner_temperature]))
    centres = {}
    for temperature in temperatures:
        trim = trim_runs(env, folder / f"t{temperature:g}_trim", temperature)
        for code in range(16):
            work = folder / f"t{temperature:g}_code{code}"
            model, parameter_file = characterise(env, work, code, temperature, trim)
            (work / "measure.vvp").unlink(missing_ok=True)
            (work / "measure.vvp").symlink_to(folder / "measure.vvp")
            found = run_model(work, parameter_file, ["+mode=f0"], ["bp_f0_khz", "bp_q"])
            centres[(temperature, code)] = found["bp_f0_khz"]
            centre_lines.append(f"{corner},{temperature:g},{code},{found['bp_f0_khz']:.5f},{found['bp_q']:.5f},"
                                f"{model['frequency'] / 1e3:.5f}")
            if temperature != corner_temperature:
                continue
            result = run_vvp(work, parameter_file, ["+mode=response", f"+frequencies={frequencies}"])
            rows = [line.split() for line in result.stdout.splitlines() if line.startswith("response ")]
            if result.returncode != 0 or len(rows) != 5 * 81:
                raise BenchError(f"model responses at code {code}: exit {result.returncode}, {len(rows)} lines")
            response_lines += [f"{corner},{code},{row[1]},{row[2]},{row[3]},{row[4]}" for row in rows]
            tone = found["bp_f0_khz"] * 1e3 / 5
            for amplitude in RECORD_AMPLITUDES:
                thd = run_model(work, parameter_file, ["+mode=thd", f"+tone={tone:.6g}", f"+amplitude={amplitude:.6g}"],
                                ["lp_thd_dbc"])["lp_thd_dbc"]
                thd_lines.append(f"{corner},{code},{amplitude * 1e6:.3f},{tone / 1e3:.4f},{thd:.3f}")
    (folder / "records.csv").write_text("\n".join(centre_lines) + "\n")
    (folder / "responses.csv").write_text("\n".join(response_lines) + "\n")
    (folder / "thd.csv").write_text("\n".join(thd_lines) + "\n")
    for code in (0, 15):
        values = [centres[(temperature, code)] for temperature in RECORD_TEMPERATURES]
        reference = centres[(27, code)]
        drift = max(abs(value - reference) / reference * 100 for value in values)
        print(f"records_f0_drift_code{code}_pct = {drift:.3f}")


def main(arguments):
    parser = argparse.ArgumentParser()
    parser.add_argument("--records", action="store_true")
    options = parser.parse_args(arguments)
    try:
        env = environment()
        if options.records:
            records(env)
        else:
            agreement(env)
    except (BenchError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
