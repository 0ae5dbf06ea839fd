import csv
import math
import pathlib
import sys
import tempfile

CORNERS = ("tt", "slow_cold", "fast_hot")
CORNER_NAMES = {
    "tt": "tt (1.8 V, 27 C)",
    "slow_cold": "slow_cold (ss, 1.6 V, -40 C, low R and C)",
    "fast_hot": "fast_hot (ff, 2.0 V, 85 C, high R, low C)",
}
CODES = tuple(range(16))
RESPONSE_CODES = (0, 15)
OUTPUTS = ("lp", "hp", "bp", "bs", "ap")
OUTPUT_NAMES = {"lp": "ILP", "hp": "IHP", "bp": "IBP", "bs": "IBS", "ap": "IAP"}
RESPONSE_COLUMNS = ("frequency",) + tuple(f"{output}_db" for output in OUTPUTS) + tuple(f"{output}_deg" for output in OUTPUTS)
TEMPERATURES = (27, -40, -27.5, -15, -2.5, 10, 22.5, 35, 47.5, 60, 72.5, 85)
TEMPERATURE_COLUMNS = ("temperature_c", "f0_khz", "change_pct")
DRIFT_LIMIT_PCT = 15
TRIM_CODES = tuple(range(16))
TRIM_TARGET_KHZ = 100
TRIM_LIMIT_PCT = 5
DEFAULT_TRIM = 9
LARGEST_PLOT_BYTES = 200_000
LARGEST_TRIM_PLOT_BYTES = 170_000

# row of spec/values.csv, the run that made it, and its name in the table
CHARACTERISTICS = (
    ("f0_code0", "codes", "Band-pass f0 at code 0"),
    ("f0_code15", "codes", "Band-pass f0 at code 15"),
    ("f0_monotonic", "codes", "Smallest f0 step between codes"),
    ("bp_q", "characteristics", "Band-pass Q at code 15"),
    ("function_typical", "characteristics", "Worst magnitude error of the five outputs at f0/10, f0/2, f0, 2 f0 and 10 f0, band-stop at f0 left out"),
    ("phase_typical", "characteristics", "Worst phase error of the five outputs at f0/2, f0 and 2 f0, band-stop at f0 left out"),
    ("function_corners", "characteristics", "Worst magnitude error at the f0/5 tone from power-up"),
    ("phase_corners", "characteristics", "Worst phase error at the f0/5 tone from power-up"),
    ("lp_thd", "characteristics", "Low-pass THD at 0.3 uA peak and f0/5, code 15"),
    ("lp_dc_gain", "dcgain", "Low-pass DC gain at code 0, mean and 3 sigma of 40 samples"),
    ("lp_noise", "characteristics", "Low-pass output noise from 1 kHz to 1 MHz, code 15"),
    ("bp_f0_drift", "characteristics", "f0 drift at code 15 from -40 C to 85 C against 27 C"),
    ("power", "characteristics", "Supply power at code 15"),
    ("bias_startup", "characteristics", "Bias start-up from a 10 us supply ramp, with VCM at 0.9 V from the start of the ramp"),
    ("bias_current", "characteristics", "Bias current"),
    ("gm0_loop_margin", "characteristics", "Phase margin of the Gm0 loop"),
    ("gm0_loop_crossover", "characteristics", "Unity-gain frequency of the Gm0 loop"),
)
CHARACTERISTIC_COLUMNS = ("parameter", "row", "unit", "min", "typ", "max", "min_corner", "max_corner", "netlist", "command")


class DataError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DataError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DataError(f"{where}: {text} is not finite")
    return value


def read_text(path):
    try:
        return path.read_text()
    except OSError as error:
        raise DataError(f"cannot read {path}: {error.strerror}") from None


def read_command(run):
    command = read_text(run / "command").strip()
    if not command.startswith("signoff sim "):
        raise DataError(f"{run / 'command'} does not hold a signoff sim command")
    return command


def read_values(run):
    path = run / "spec/values.csv"
    lines = read_text(path).splitlines()
    if not lines or lines[0] != "row,where,value,unit,netlist":
        raise DataError(f"{path} does not start with row,where,value,unit,netlist")
    values = []
    for line, row in enumerate(csv.DictReader(lines), start=2):
        if None in row or None in row.values():
            raise DataError(f"{path}, line {line}: wrong number of fields")
        row["value"] = number(row["value"], f"{path}, line {line}")
        values.append(row)
    return values


def corner_of(where):
    # A mismatch row's place reads "tt, 3sigma of 40 samples", and a row with a temperature of its own "tt temp=85".
    corner = where.split(",")[0]
    if corner in CORNERS and (corner == where or where.startswith(f"{corner}, 3sigma of ")):
        return corner
    return None


def read_f0_codes(datasheet):
    run = datasheet / "codes"
    found = {}
    for row in read_values(run):
        corner = corner_of(row["where"])
        if row["row"].startswith("f0_at_code") and corner == row["where"]:
            code = int(row["row"][len("f0_at_code"):])
            if (code, corner) in found:
                raise DataError(f"{run / 'spec/values.csv'}: f0 at code {code} at {corner} appears twice")
            found[(code, corner)] = row["value"]
    missing = [f"code {code} at {corner}" for corner in CORNERS for code in CODES if (code, corner) not in found]
    if missing:
        raise DataError(f"{run / 'spec/values.csv'} has no f0 for " + ", ".join(missing))
    for (code, corner), value in found.items():
        if value <= 0:
            raise DataError(f"{run / 'spec/values.csv'}: f0 at code {code} at {corner} is {value}")
    return {corner: [found[(code, corner)] for code in CODES] for corner in CORNERS}, read_command(run)


def characteristic(values, row_name, path):
    by_corner = {corner: [] for corner in CORNERS}
    unit = netlist = None
    for row in values:
        corner = corner_of(row["where"])
        if row["row"] == row_name and corner:
            by_corner[corner].append(row["value"])
            unit, netlist = row["unit"], row["netlist"]
    missing = [corner for corner in CORNERS if not by_corner[corner]]
    if missing:
        raise DataError(f"{path} has no {row_name} at " + ", ".join(missing))
    counts = {len(found) for found in by_corner.values()}
    # A mismatch row gives the mean less and plus 3 sigma, so its typical value is their middle at tt.
    if counts == {1}:
        typical = by_corner["tt"][0]
    elif counts == {2}:
        typical = sum(by_corner["tt"]) / 2
    else:
        raise DataError(f"{path}: {row_name} has {sorted(counts)} values at a corner, not one or two")
    least = min(CORNERS, key=lambda corner: min(by_corner[corner]))
    greatest = max(CORNERS, key=lambda corner: max(by_corner[corner]))
    return {
        "unit": unit,
        "min": min(by_corner[least]),
        "typ": typical,
        "max": max(by_corner[greatest]),
        "min_corner": least,
        "max_corner": greatest,
        "netlist": netlist,
    }


def read_trim(datasheet):
    run = datasheet / "trim"
    path = run / "spec/values.csv"
    f0 = {}
    chosen = {}
    for row in read_values(run):
        corner = corner_of(row["where"])
        if corner != row["where"]:
            continue
        if row["row"].startswith("f0_at_trim"):
            key = (int(row["row"][len("f0_at_trim"):]), corner)
            table = f0
        elif row["row"] in ("trim_code", "trim_f0", "trim_f0_error"):
            key = (row["row"], corner)
            table = chosen
        else:
            continue
        if key in table:
            raise DataError(f"{path}: {row['row']} at {corner} appears twice")
        table[key] = row["value"]
    missing = [f"f0 at TRIM {code} at {corner}" for corner in CORNERS for code in TRIM_CODES if (code, corner) not in f0]
    missing += [f"{name} at {corner}" for corner in CORNERS for name in ("trim_code", "trim_f0", "trim_f0_error") if (name, corner) not in chosen]
    if missing:
        raise DataError(f"{path} has no " + ", ".join(missing))
    result = {"f0": {}, "chosen": {}}
    for corner in CORNERS:
        values = [f0[(code, corner)] for code in TRIM_CODES]
        if min(values) <= 0:
            raise DataError(f"{path}: an f0 at {corner} is not positive")
        code = chosen[("trim_code", corner)]
        if code not in TRIM_CODES:
            raise DataError(f"{path}: the chosen code at {corner} is {code:g}, not a TRIM code")
        code = int(code)
        # the chosen code must be the nearest and agree with its own f0 and residual
        nearest = min(TRIM_CODES, key=lambda index: abs(values[index] - TRIM_TARGET_KHZ))
        error = abs(chosen[("trim_f0", corner)] / TRIM_TARGET_KHZ - 1) * 100
        if (code != nearest or not math.isclose(chosen[("trim_f0", corner)], values[code], rel_tol=1e-4)
                or not math.isclose(chosen[("trim_f0_error", corner)], error, rel_tol=1e-3, abs_tol=1e-3)):
            raise DataError(f"{path}: at {corner} the chosen code {code}, its f0 and its residual disagree with f0 against TRIM")
        result["f0"][corner] = values
        result["chosen"][corner] = {"code": code, "f0_khz": values[code], "error_pct": chosen[("trim_f0_error", corner)]}
    return result, read_command(run)


def read_characteristics(datasheet):
    table = []
    loaded = {}
    for row_name, run_name, parameter in CHARACTERISTICS:
        run = datasheet / run_name
        if run_name not in loaded:
            loaded[run_name] = (read_values(run), read_command(run))
        values, command = loaded[run_name]
        entry = characteristic(values, row_name, run / "spec/values.csv")
        table.append({"parameter": parameter, "row": row_name, **entry, "command": command})
    return table


def read_columns(path, columns, least_rows):
    lines = [line.split() for line in read_text(path).splitlines() if line.strip()]
    if not lines or tuple(lines[0]) != columns:
        first = " ".join(lines[0]) if lines else "nothing"
        raise DataError(f"{path} starts with '{first}', not the columns {' '.join(columns)}")
    rows = []
    for line, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(columns):
            raise DataError(f"{path}, line {line}: {len(fields)} fields, not {len(columns)}")
        rows.append([number(field, f"{path}, line {line}") for field in fields])
    if len(rows) < least_rows:
        raise DataError(f"{path} has {len(rows)} rows, fewer than {least_rows}")
    return {column: [row[index] for row in rows] for index, column in enumerate(columns)}


def read_response(datasheet, code):
    path = datasheet / f"responses/spec/responses/tt/responses_code{code}.txt"
    data = read_columns(path, RESPONSE_COLUMNS, 100)
    frequency = data["frequency"]
    if any(later <= earlier for earlier, later in zip(frequency, frequency[1:])):
        raise DataError(f"{path}: the frequencies do not rise")
    if not (math.isclose(frequency[0], 1e3, rel_tol=1e-3) and math.isclose(frequency[-1], 1e7, rel_tol=1e-3)):
        raise DataError(f"{path} runs from {frequency[0]:g} Hz to {frequency[-1]:g} Hz, not 1 kHz to 10 MHz")
    return data


def read_responses(datasheet):
    run = datasheet / "responses"
    return {code: read_response(datasheet, code) for code in RESPONSE_CODES}, read_command(run)


def read_temperature(datasheet, bench):
    path = datasheet / f"temperature/spec/{bench}/tt/f0_temperature.txt"
    data = read_columns(path, TEMPERATURE_COLUMNS, 1)
    found = data["temperature_c"]
    if sorted(found) != sorted(TEMPERATURES):
        missing = [temperature for temperature in TEMPERATURES if temperature not in found]
        raise DataError(f"{path} has the temperatures {' '.join(f'{value:g}' for value in found)}, missing {' '.join(f'{value:g}' for value in missing)}")
    room = found.index(27)
    if data["change_pct"][room] != 0:
        raise DataError(f"{path}: the change at 27 C is {data['change_pct'][room]}, not 0")
    for temperature, f0, change in zip(found, data["f0_khz"], data["change_pct"]):
        expected = 100 * (f0 / data["f0_khz"][room] - 1)
        if f0 <= 0 or abs(change - expected) > 1e-3:
            raise DataError(f"{path}: at {temperature:g} C, f0 {f0:g} kHz and a change of {change:g}% disagree")
    order = sorted(range(len(found)), key=lambda index: found[index])
    return {column: [data[column][index] for index in order] for column in TEMPERATURE_COLUMNS}


def read_drift(datasheet):
    run = datasheet / "temperature"
    return {bench: read_temperature(datasheet, bench) for bench in ("temperature", "temperature_fixed")}, read_command(run)


def write_csv(path, columns, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.6g}" if isinstance(value, float) else value for key, value in row.items()})


def require_rows(run, names):
    found = {row["row"] for row in read_values(run) if row["where"] == "tt"}
    missing = [name for name in names if name not in found]
    if missing:
        raise DataError(f"{run / 'spec/values.csv'} has no " + ", ".join(missing) + " at tt")


def collect(datasheet):
    table = read_characteristics(datasheet)
    f0, command = read_f0_codes(datasheet)
    # data of the plots
    require_rows(datasheet / "responses", [f"response_f0_code{code}" for code in RESPONSE_CODES])
    read_responses(datasheet)
    require_rows(datasheet / "temperature", ["temperature_change", "temperature_fixed_change"])
    read_drift(datasheet)
    trim, trim_command = read_trim(datasheet)
    write_csv(datasheet / "characteristics.csv", CHARACTERISTIC_COLUMNS, table)
    rows = [{"code": code, **{corner: f0[corner][code] for corner in CORNERS}, "command": command} for code in CODES]
    write_csv(datasheet / "f0_code.csv", ("code",) + CORNERS + ("command",), rows)
    rows = [{"trim": code, **{corner: trim["f0"][corner][code] for corner in CORNERS}, "command": trim_command} for code in TRIM_CODES]
    write_csv(datasheet / "f0_trim.csv", ("trim",) + CORNERS + ("command",), rows)
    rows = [{"corner": corner, **trim["chosen"][corner], "command": trim_command} for corner in CORNERS]
    write_csv(datasheet / "trim_chosen.csv", ("corner", "code", "f0_khz", "error_pct", "command"), rows)
    return table, f0


def plot_f0_code(pyplot, f0, path):
    figure, axes = pyplot.subplots(figsize=(8, 5), dpi=100)
    for corner, marker in zip(CORNERS, ("o", "v", "^")):
        axes.plot(CODES, f0[corner], marker=marker, label=CORNER_NAMES[corner])
    axes.set_yscale("log")
    lowest = min(min(values) for values in f0.values())
    highest = max(max(values) for values in f0.values())
    ticks = [tick for tick in (10, 15, 20, 25, 30, 40, 50, 60, 80, 100, 120, 140, 160, 200, 250) if lowest / 1.2 <= tick <= highest * 1.2]
    axes.set_yticks(ticks)
    axes.set_yticklabels([str(tick) for tick in ticks])
    axes.minorticks_off()
    axes.set_xticks(CODES)
    axes.set_xlabel("code")
    axes.set_ylabel("band-pass f0 (kHz)")
    axes.set_title("f0 against code, extracted core, at tt, slow_cold and fast_hot")
    axes.grid(True, which="both", alpha=0.4)
    axes.legend()
    save(pyplot, figure, path)


def wrapped_phase(angles):
    # gap at each wrap
    wrapped = [(angle + 180) % 360 - 180 for angle in angles]
    for index in range(1, len(wrapped)):
        if abs(wrapped[index] - wrapped[index - 1]) > 180:
            wrapped[index] = math.nan
    return wrapped


def plot_responses(pyplot, responses, path):
    figure, (magnitude, phase) = pyplot.subplots(2, 1, figsize=(8, 8), dpi=100, sharex=True)
    colours = dict(zip(OUTPUTS, ("tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple")))
    for code, style in zip(RESPONSE_CODES, ("--", "-")):
        data = responses[code]
        for output in OUTPUTS:
            label = OUTPUT_NAMES[output] if code == RESPONSE_CODES[-1] else None
            magnitude.semilogx(data["frequency"], data[f"{output}_db"], style, color=colours[output], label=label)
            phase.semilogx(data["frequency"], wrapped_phase(data[f"{output}_deg"]), style, color=colours[output], linewidth=1)
    for code, style in zip(RESPONSE_CODES, ("--", "-")):
        magnitude.plot([], [], style, color="black", label=f"code {code}")
    magnitude.set_ylim(-60, 20)
    magnitude.set_yticks(range(-60, 11, 10))
    magnitude.set_ylabel("magnitude against IIN (dB)")
    magnitude.set_title("Five outputs at code 0 and code 15, extracted core, tt (1.8 V, 27 C)")
    magnitude.legend(ncol=7, fontsize=8, loc="upper center", handlelength=1.8, columnspacing=1.2)
    phase.set_ylim(-180, 180)
    phase.set_yticks(range(-180, 181, 90))
    phase.set_ylabel("phase against IIN (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axes in (magnitude, phase):
        axes.grid(True, which="both", alpha=0.4)
    save(pyplot, figure, path)


def plot_drift(pyplot, drift, path):
    figure, axes = pyplot.subplots(figsize=(8, 5), dpi=100)
    labels = {"temperature": "constant-gm bias (nb_bias)", "temperature_fixed": "fixed bench current into IB"}
    for bench, marker in zip(("temperature", "temperature_fixed"), ("o", "s")):
        axes.plot(drift[bench]["temperature_c"], drift[bench]["change_pct"], marker=marker, label=labels[bench])
    for limit in (DRIFT_LIMIT_PCT, -DRIFT_LIMIT_PCT):
        axes.axhline(limit, color="tab:red", linestyle="--", linewidth=1)
    axes.text(85, DRIFT_LIMIT_PCT + 0.8, "±15 % limit", color="tab:red", horizontalalignment="right")
    axes.set_ylim(-25, 25)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("change of f0 from 27 C (%)")
    axes.set_title("f0 at code 15 against temperature, extracted core, tt at 1.8 V")
    axes.grid(True, alpha=0.4)
    axes.legend(loc="lower right")
    save(pyplot, figure, path)


def plot_trim(pyplot, trim, path):
    figure, axes = pyplot.subplots(figsize=(8, 5), dpi=100)
    low, high = TRIM_TARGET_KHZ * (1 - TRIM_LIMIT_PCT / 100), TRIM_TARGET_KHZ * (1 + TRIM_LIMIT_PCT / 100)
    axes.axhspan(low, high, color="tab:green", alpha=0.15, label="100 kHz ±5 %")
    axes.plot(TRIM_CODES, trim["f0"]["tt"], marker="o", label=CORNER_NAMES["tt"])
    chosen = trim["chosen"]["tt"]
    axes.plot([chosen["code"]], [chosen["f0_khz"]], marker="o", markersize=12, fillstyle="none", color="black", linestyle="none",
              label=f"chosen code {chosen['code']}, {chosen['f0_khz']:.1f} kHz")
    axes.set_xticks(TRIM_CODES)
    axes.set_xlabel("TRIM code")
    axes.set_ylabel("band-pass f0 at code 15 (kHz)")
    axes.set_title("f0 at code 15 against the process trim, extracted core, tt (1.8 V, 27 C)")
    axes.grid(True, alpha=0.4)
    axes.legend(loc="upper left")
    save(pyplot, figure, path, LARGEST_TRIM_PLOT_BYTES)


def save(pyplot, figure, path, largest=LARGEST_PLOT_BYTES):
    figure.tight_layout()
    figure.savefig(path, dpi=100, pil_kwargs={"optimize": True})
    pyplot.close(figure)
    size = path.stat().st_size
    if size > largest:
        raise DataError(f"{path} is {size} bytes, more than {largest}")


def plots(datasheet, out):
    # every input before the first plot
    f0, _ = read_f0_codes(datasheet)
    responses, _ = read_responses(datasheet)
    drift, _ = read_drift(datasheet)
    trim, _ = read_trim(datasheet)
    try:
        import matplotlib
    except ImportError:
        raise DataError("matplotlib is not installed (python3 -m pip install matplotlib)") from None
    matplotlib.use("Agg")
    from matplotlib import pyplot
    out.mkdir(parents=True, exist_ok=True)
    written = [out / "f0_code.png", out / "responses.png", out / "drift.png", out / "f0_trim.png"]
    plot_f0_code(pyplot, f0, written[0])
    plot_responses(pyplot, responses, written[1])
    plot_drift(pyplot, drift, written[2])
    plot_trim(pyplot, trim, written[3])
    return written


def main(arguments):
    usage = "usage: plots.py collect DATASHEET | plots DATASHEET OUT | test"
    try:
        if arguments[:1] == ["collect"] and len(arguments) == 2:
            table, _ = collect(pathlib.Path(arguments[1]))
            for row in table:
                print(f"{row['row']}: {row['min']:.4g} to {row['max']:.4g} {row['unit']}, typical {row['typ']:.4g}")
        elif arguments[:1] == ["plots"] and len(arguments) == 3:
            for path in plots(pathlib.Path(arguments[1]), pathlib.Path(arguments[2])):
                print(f"{path}: {path.stat().st_size} bytes")
        elif arguments == ["test"]:
            return run_tests()
        else:
            print(usage, file=sys.stderr)
            return 2
    except DataError as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    return 0


def ideal_response(frequency, f0):
    s = 2j * math.pi * frequency
    w0 = 2 * math.pi * f0
    den = s * s + s * w0 + w0 * w0
    return {"lp": -w0 * w0 / den, "hp": -s * s / den, "bp": s * w0 / den, "bs": (s * s + w0 * w0) / den, "ap": (s * s - s * w0 + w0 * w0) / den}


def write_response(path, f0, points=401, stop=1e7):
    lines = [" ".join(RESPONSE_COLUMNS)]
    for index in range(points):
        frequency = 1e3 * (stop / 1e3) ** (index / (points - 1))
        response = ideal_response(frequency, f0)
        magnitudes = [20 * math.log10(max(abs(response[output]), 1e-12)) for output in OUTPUTS]
        phases = [math.degrees(math.atan2(response[output].imag, response[output].real)) for output in OUTPUTS]
        lines.append(" ".join(f"{value:.10e}" for value in [frequency] + magnitudes + phases))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def write_temperature(path, slope_pct):
    lines = [" ".join(TEMPERATURE_COLUMNS)]
    for temperature in TEMPERATURES:
        change = slope_pct * (temperature - 27)
        lines.append(f"{temperature} {100 * (1 + change / 100):.6g} {change:.6g}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def write_values(run, rows):
    (run / "spec").mkdir(parents=True, exist_ok=True)
    lines = ["row,where,value,unit,netlist"] + [f'{row},"{where}",{value},{unit},schematic' for row, where, value, unit in rows]
    (run / "spec/values.csv").write_text("\n".join(lines) + "\n")
    (run / "command").write_text(f"signoff sim build/datasheet/biquad.toml -j 2 {run.name} --out {run}\n")


def make_datasheet(folder):
    scale = {"tt": 1.0, "slow_cold": 0.8, "fast_hot": 1.25}
    codes = [(f"f0_at_code{code}", corner, 100 * (5 + code) / 20 * scale[corner], "kHz") for corner in CORNERS for code in CODES]
    codes += [(row, corner, 1.0, "kHz") for row in ("f0_code0", "f0_code15", "f0_monotonic") for corner in CORNERS]
    write_values(folder / "codes", codes)
    # Each row reads 2 at tt, 1 at slow_cold and 3 at fast_hot, and a decoy at 85 C must be left out.
    spread = {"tt": 2.0, "slow_cold": 1.0, "fast_hot": 3.0}
    rows = []
    for row, run, _ in CHARACTERISTICS:
        if run == "characteristics":
            rows += [(row, corner, spread[corner], "uW") for corner in CORNERS]
    rows += [("bp_q", "slow_cold temp=85", 99.0, "")]
    write_values(folder / "characteristics", rows)
    sigma = {"tt": (-0.3, 0.1), "slow_cold": (-0.4, 0.2), "fast_hot": (-0.2, 0.3)}
    rows = [("lp_dc_gain", f"{corner}, 3sigma of 40 samples", bound, "dB") for corner in CORNERS for bound in sigma[corner]]
    write_values(folder / "dcgain", rows)
    for code, f0 in zip(RESPONSE_CODES, (25e3, 100e3)):
        write_response(folder / f"responses/spec/responses/tt/responses_code{code}.txt", f0)
    write_values(folder / "responses", [(f"response_f0_code{code}", "tt", f0 / 1e3, "kHz") for code, f0 in zip(RESPONSE_CODES, (25e3, 100e3))])
    write_temperature(folder / "temperature/spec/temperature/tt/f0_temperature.txt", 0.04)
    write_temperature(folder / "temperature/spec/temperature_fixed/tt/f0_temperature.txt", -0.2)
    write_values(folder / "temperature", [("temperature_change", "tt", 2.32, "%"), ("temperature_fixed_change", "tt", 13.4, "%")])
    # f0 rises 4% a TRIM code, from 100 kHz at code 9 at tt, code 2 at slow_cold and code 13 at fast_hot
    centre = {"tt": 9.25, "slow_cold": 2.0, "fast_hot": 13.0}
    rows = []
    for corner in CORNERS:
        f0 = [100 * 1.04 ** (code - centre[corner]) for code in TRIM_CODES]
        code = min(TRIM_CODES, key=lambda index: abs(f0[index] - 100))
        rows += [(f"f0_at_trim{index}", corner, f"{value:.6g}", "kHz") for index, value in enumerate(f0)]
        rows += [("trim_code", corner, code, ""), ("trim_f0", corner, f"{f0[code]:.6g}", "kHz"),
                 ("trim_f0_error", corner, f"{abs(f0[code] - 100):.6g}", "%")]
    rows += [("trim_code", "tt trim=0.0", 3, "")]
    write_values(folder / "trim", rows)


def expect_failure(action, words):
    try:
        action()
    except DataError as error:
        if words not in str(error):
            raise AssertionError(f"failed with '{error}', which does not say '{words}'")
        return
    raise AssertionError("no failure")


def drop_lines(path, start):
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith(start)) + "\n")


def test_collect(folder):
    table, f0 = collect(folder)
    row = {entry["row"]: entry for entry in table}
    assert (row["power"]["min"], row["power"]["typ"], row["power"]["max"]) == (1.0, 2.0, 3.0), row["power"]
    assert (row["bp_q"]["min_corner"], row["bp_q"]["max"], row["bp_q"]["max_corner"]) == ("slow_cold", 3.0, "fast_hot"), row["bp_q"]
    gain = row["lp_dc_gain"]
    assert (gain["min"], gain["max"], gain["min_corner"], gain["max_corner"]) == (-0.4, 0.3, "slow_cold", "fast_hot"), gain
    assert math.isclose(gain["typ"], -0.1), gain
    assert f0["tt"][7] == 60 and f0["slow_cold"][0] == 20 and f0["fast_hot"][15] == 125, f0
    with open(folder / "characteristics.csv") as handle:
        written = {entry["row"]: entry for entry in csv.DictReader(handle)}
    assert written["lp_dc_gain"]["typ"] == "-0.1" and written["power"]["command"].startswith("signoff sim "), written["lp_dc_gain"]
    with open(folder / "f0_code.csv") as handle:
        assert list(csv.DictReader(handle))[15]["fast_hot"] == "125"


def test_responses(folder):
    responses, _ = read_responses(folder)
    data = responses[15]
    centre = min(range(len(data["frequency"])), key=lambda index: abs(data["frequency"][index] - 1e5))
    assert abs(data["bp_db"][centre]) < 0.01 and abs(data["bp_deg"][centre]) < 1, (data["bp_db"][centre], data["bp_deg"][centre])
    assert abs(data["lp_db"][0]) < 0.01 and abs(abs(data["lp_deg"][0]) - 180) < 1


def test_drift(folder):
    drift, _ = read_drift(folder)
    assert drift["temperature"]["temperature_c"][0] == -40 and drift["temperature"]["temperature_c"][-1] == 85
    assert math.isclose(drift["temperature_fixed"]["change_pct"][-1], -11.6, abs_tol=1e-6), drift["temperature_fixed"]["change_pct"]


def test_trim(folder):
    trim, command = read_trim(folder)
    assert [trim["chosen"][corner]["code"] for corner in CORNERS] == [9, 2, 13], trim["chosen"]
    assert math.isclose(trim["chosen"]["tt"]["error_pct"], 100 - 100 * 1.04 ** -0.25, rel_tol=1e-4), trim["chosen"]["tt"]
    assert math.isclose(trim["f0"]["fast_hot"][0], 100 * 1.04 ** -13, rel_tol=1e-5) and command.startswith("signoff sim ")
    collect(folder)
    with open(folder / "f0_trim.csv") as handle:
        assert list(csv.DictReader(handle))[9]["tt"] == f"{100 * 1.04 ** -0.25:.6g}"
    with open(folder / "trim_chosen.csv") as handle:
        assert [entry["code"] for entry in csv.DictReader(handle)] == ["9", "2", "13"]


def test_trim_missing_code(folder):
    drop_lines(folder / "trim/spec/values.csv", 'f0_at_trim15,"slow_cold"')
    expect_failure(lambda: read_trim(folder), "f0 at TRIM 15 at slow_cold")


def test_trim_missing_choice(folder):
    drop_lines(folder / "trim/spec/values.csv", 'trim_f0_error,"fast_hot"')
    expect_failure(lambda: collect(folder), "trim_f0_error at fast_hot")


def test_trim_choice_not_nearest(folder):
    path = folder / "trim/spec/values.csv"
    path.write_text(path.read_text().replace('trim_code,"tt",9', 'trim_code,"tt",10'))
    expect_failure(lambda: read_trim(folder), "at tt the chosen code 10")


def test_trim_residual_doubled(folder):
    path = folder / "trim/spec/values.csv"
    lines = path.read_text().splitlines()
    for index, line in enumerate(lines):
        if line.startswith('trim_f0_error,"tt"'):
            fields = line.split(",")
            fields[2] = f"{2 * float(fields[2]):.6g}"
            lines[index] = ",".join(fields)
    path.write_text("\n".join(lines) + "\n")
    expect_failure(lambda: read_trim(folder), "at tt the chosen code 9")


def test_missing_code(folder):
    drop_lines(folder / "codes/spec/values.csv", 'f0_at_code9,"fast_hot"')
    expect_failure(lambda: read_f0_codes(folder), "code 9 at fast_hot")


def test_garbled_value(folder):
    path = folder / "characteristics/spec/values.csv"
    path.write_text(path.read_text().replace('power,"slow_cold",1.0', 'power,"slow_cold",nan'))
    expect_failure(lambda: collect(folder), "not finite")
    path.write_text(path.read_text().replace('power,"slow_cold",nan', 'power,"slow_cold",1.0.0'))
    expect_failure(lambda: collect(folder), "not a number")


def test_missing_corner(folder):
    drop_lines(folder / "characteristics/spec/values.csv", 'lp_noise,"tt"')
    expect_failure(lambda: collect(folder), "no lp_noise at tt")


def test_missing_values(folder):
    (folder / "codes/spec/values.csv").unlink()
    expect_failure(lambda: collect(folder), "cannot read")


def test_missing_command(folder):
    (folder / "characteristics/command").unlink()
    expect_failure(lambda: collect(folder), "cannot read")


def test_response_without_band_pass(folder):
    (folder / "responses/spec/responses/tt/responses_code0.txt").write_text("no band-pass edges at code 0\n")
    expect_failure(lambda: read_responses(folder), "not the columns")


def test_response_short(folder):
    write_response(folder / "responses/spec/responses/tt/responses_code15.txt", 100e3, stop=1e6)
    expect_failure(lambda: read_responses(folder), "not 1 kHz to 10 MHz")


def test_temperature_not_stepped(folder):
    (folder / "temperature/spec/temperature/tt/f0_temperature.txt").write_text("temperature did not step\n")
    expect_failure(lambda: read_drift(folder), "not the columns")


def test_temperature_missing_point(folder):
    drop_lines(folder / "temperature/spec/temperature_fixed/tt/f0_temperature.txt", "60 ")
    expect_failure(lambda: read_drift(folder), "missing 60")


def test_temperature_swapped_sign(folder):
    path = folder / "temperature/spec/temperature/tt/f0_temperature.txt"
    path.write_text(path.read_text().replace("85 102.32 2.32", "85 102.32 -2.32"))
    expect_failure(lambda: read_drift(folder), "at 85 C")


def test_plots(folder):
    written = plots(folder, folder / "plots")
    for path in written:
        assert 1000 < path.stat().st_size < LARGEST_PLOT_BYTES, (path, path.stat().st_size)
    assert (folder / "plots/f0_trim.png").stat().st_size < LARGEST_TRIM_PLOT_BYTES


def test_no_partial_plots(folder):
    (folder / "temperature/spec/temperature_fixed/tt/f0_temperature.txt").unlink()
    expect_failure(lambda: plots(folder, folder / "plots"), "cannot read")
    assert not list((folder / "plots").glob("*.png"))


def test_missing_response_row(folder):
    write_values(folder / "responses", [("response_f0_code0", "tt", 25.0, "kHz")])
    expect_failure(lambda: collect(folder), "no response_f0_code15 at tt")


def run_tests():
    tests = [value for name, value in globals().items() if name.startswith("test_")]
    passed = failed = 0
    for test in tests:
        with tempfile.TemporaryDirectory() as scratch:
            folder = pathlib.Path(scratch)
            make_datasheet(folder)
            try:
                test(folder)
            except (AssertionError, DataError) as error:
                failed += 1
                print(f"FAIL {test.__name__}: {error}")
            else:
                passed += 1
                print(f"ok   {test.__name__}")
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
