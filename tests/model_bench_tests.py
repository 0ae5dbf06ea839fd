import cmath
import math
import pathlib
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402

KNOWN_MISSES = ROOT / "tests/known_misses"


def close(value, expected, share):
    return abs(value - expected) <= share * abs(expected)


def raises(function, *arguments):
    try:
        function(*arguments)
    except model.BenchError:
        return True
    return False


def frequencies():
    return [1e3 * 10 ** (step / 20) for step in range(81)]


def series_rows(resistance, capacitance):
    rows = []
    for frequency in frequencies():
        admittance = 1 / (resistance + 1 / (2j * math.pi * frequency * capacitance))
        rows.append([frequency, admittance.real, admittance.imag])
    return rows


def lag_rows(gms, taus):
    rows = []
    for frequency in frequencies():
        row = [frequency]
        for gm, tau in zip(gms, taus):
            value = gm / (1 + 2j * math.pi * frequency * tau)
            row += [value.real, value.imag]
        rows.append(row)
    return rows


def forced_rows(entries):
    """Rows of minus the forcing currents, one complex admittance function per forced node."""
    rows = []
    for frequency in frequencies():
        row = [frequency]
        for node in model.FORCED_NODES:
            value = -entries.get(node, lambda s: 0)(2j * math.pi * frequency)
            row += [value.real, value.imag]
        rows.append(row)
    return rows


def case_series_branch():
    resistance, capacitance = model.series_branch(complex(*series_rows(1500, 20e-12)[40][1:]), frequencies()[40])
    return close(resistance, 1500, 1e-6) and close(capacitance, 20e-12, 1e-6)


def case_series_branch_inductive():
    return raises(model.series_branch, complex(1e-6, -1e-6), 1e5)


def case_path_lag_both_signs():
    rows = lag_rows([-13e-6, 13e-6], [30e-9, 10e-9])
    gm_negative, tau_negative = model.path_lag(rows, 0, 1e5)
    gm_positive, tau_positive = model.path_lag(rows, 1, 1e5)
    return (close(gm_negative, -13e-6, 1e-3) and close(tau_negative, 30e-9, 0.01)
            and close(gm_positive, 13e-6, 1e-3) and close(tau_positive, 10e-9, 0.01))


def case_path_without_gain():
    return raises(model.path_lag, [[1e3, 0, 0], [1e4, 0, 0]], 0, 5e3)


def case_node_parameters():
    c0, mutual, gm0, c2, r2 = 0.25e-12, 0.02e-12, 13e-6, 21e-12, 1600
    rows = {
        "v0": forced_rows({"v0": lambda s: s * (c0 + mutual), "sense": lambda s: -s * mutual}),
        "sense": forced_rows({"sense": lambda s: s * (0.15e-12 + mutual), "v0": lambda s: gm0 - s * mutual}),
        "v1": forced_rows({"v1": lambda s: 1 / (r2 + 1 / (s * c2))}),
        "v2": forced_rows({"v2": lambda s: 1 / (2 * r2 + 1 / (s * 2 * c2))}),
    }
    nodes = model.node_parameters(rows, 1e5)
    return (close(nodes["c0"], c0 + 0.15e-12, 1e-3) and close(nodes["c2"], c2, 1e-3) and close(nodes["r2"], r2, 1e-3)
            and close(nodes["c3"], 2 * c2, 1e-3) and close(nodes["r3"], 2 * r2, 1e-3))


def case_centre_estimate():
    capacitance = 20e-12
    gm = 2 * math.pi * 1e5 * capacitance
    gms = {"gm0_v0": -gm, "gm1_v1": -gm, "gm2_v2": -gm, "gm3_v0": -gm}
    one = model.centre_estimate(gms, {"c2": capacitance, "c3": capacitance})
    doubled = model.centre_estimate(gms, {"c2": 2 * capacitance, "c3": 2 * capacitance})
    return close(one, 1e5, 1e-9) and close(doubled, 0.5e5, 1e-9)


def case_error_both_orders():
    return close(model.error_pct(101, 100), 1, 1e-9) and close(model.error_pct(99, 100), 1, 1e-9)


def case_error_without_centre():
    return raises(model.error_pct, 100, 0)


def case_interpolation_outside():
    return raises(model.interpolate_complex, series_rows(1, 1e-12), 1, 1e8)


def case_interpolation_known():
    rows = [[1e3, 1, 0], [1e5, 3, 0]]
    return close(model.interpolate_complex(rows, 1, 1e4).real, 2, 1e-9)


def ramp_rows(step):
    return [[index * 1e-6, -0.4 + index * step] + [index * 1e-9] * len(model.PATHS) for index in range(int(0.8 / step) + 1)]


def case_transfer_grid():
    tables = model.transfer_tables(ramp_rows(0.002))
    table = tables["gm3_lp"]
    return len(table) == 401 and close(table[200][0] + 1, 1, 1e-9) and close(table[-1][1], 400e-9, 1e-9)


def case_transfer_uneven():
    rows = ramp_rows(0.002)
    rows[100][1] += 0.001
    return raises(model.transfer_tables, rows)


def case_columns_missing_file():
    return raises(model.read_columns, "/nonexistent/transfer.dat", 3)


def case_columns_garbled():
    with tempfile.TemporaryDirectory() as folder:
        path = pathlib.Path(folder) / "response.dat"
        path.write_text(" frequency a b\n1e3 1 2\n1e4 1 x\n")
        garbled = raises(model.read_columns, path, 3)
        path.write_text(" frequency a b\n1e3 1 2\n1e4 1\n")
        short = raises(model.read_columns, path, 3)
    return garbled and short


def case_header_temperature():
    text = model.header_at("* tt\n.temp 27\n.param vdd=1.8\n", -40)
    return ".temp -40" in text and ".temp 27" not in text


def case_header_without_temperature():
    return raises(model.header_at, "* tt\n.param vdd=1.8\n", 27) and raises(model.header_at, ".temp 27\n.temp 85\n", 27)


def case_garbled_figure():
    return raises(model.figures, "bp_f0_khz = 1O0.2\n") and model.figures("bp_q = 1.02\nnoise\n") == {"bp_q": 1.02}


def case_environment_missing():
    saved = dict(model.os.environ)
    try:
        model.os.environ.pop("SIGNOFF_NETLIST", None)
        return raises(model.environment)
    finally:
        model.os.environ.clear()
        model.os.environ.update(saved)


def trim_figures(currents, gms):
    """What the trim run prints for the given IB and gm at each code."""
    found = {}
    for code in range(model.TRIM_CODES):
        found[f"ib_{code}"] = currents[code]
        found[f"ib_late_{code}"] = currents[code] * (1 + 2e-4)
        found[f"below_{code}"] = -gms[code] * model.TRIM_STEP + 3e-9
        found[f"above_{code}"] = gms[code] * model.TRIM_STEP + 3e-9
    return found


def case_trim_known_ratio():
    currents = [1e-6 * (1 + 0.07 * (code - 9)) for code in range(16)]
    gms = [0.674e-6 * (1 + 0.04 * (code - 9)) for code in range(16)]
    table = model.trim_table(trim_figures(currents, gms), 9)
    return (close(table[0][0], 0.37, 1e-9) and close(table[0][1], 0.64, 1e-9)
            and close(table[15][0], 1.42, 1e-9) and close(table[15][1], 1.24, 1e-9)
            and table[9] == (1.0, 1.0))


def case_trim_factor_two():
    currents = [1e-6] * 16
    gms = [0.674e-6] * 16
    currents[15] = 2e-6
    gms[15] = 1.348e-6
    gms[0] = 0.337e-6
    table = model.trim_table(trim_figures(currents, gms), 9)
    return (close(table[15][0], 2, 1e-9) and close(table[15][1], 2, 1e-9) and close(table[0][1], 0.5, 1e-9)
            and close(table[0][0], 1, 1e-9))


def case_trim_other_default():
    currents = [1e-6 * (code + 1) for code in range(16)]
    gms = [1e-6 * (code + 1) for code in range(16)]
    table = model.trim_table(trim_figures(currents, gms), 3)
    return close(table[3][1], 1, 1e-9) and close(table[7][0], 2, 1e-9) and close(table[1][1], 0.5, 1e-9)


def case_trim_missing_code():
    found = trim_figures([1e-6] * 16, [0.674e-6] * 16)
    del found["above_4"]
    return raises(model.trim_table, found, 9)


def case_trim_swapped_difference():
    found = trim_figures([1e-6] * 16, [0.674e-6] * 16)
    found["below_12"], found["above_12"] = found["above_12"], found["below_12"]
    return raises(model.trim_table, found, 9)


def case_trim_without_current():
    found = trim_figures([1e-6] * 16, [0.674e-6] * 16)
    found["ib_0"] = 0.0
    return raises(model.trim_table, found, 9)


def case_trim_unsettled():
    found = trim_figures([1e-6] * 16, [0.674e-6] * 16)
    found["ib_late_7"] = 1.01e-6
    return raises(model.trim_table, found, 9)


def case_trim_garbled_output():
    text = "ib_0 = 6.04e-07\nbelow_0 = 1.2e-09\nabove_0 = 3.9e-O9\n"
    return raises(model.figures, text)


def case_trim_default():
    text = "* the default trim\n.param trim=9\n"
    return (model.default_trim(text) == 9 and raises(model.default_trim, ".param trim=16\n")
            and raises(model.default_trim, ".param trim=9.5\n") and raises(model.default_trim, "* none\n")
            and raises(model.default_trim, ".param trim=9\n.param trim=3\n"))


CASES = {name[len("case_"):]: function for name, function in sorted(globals().items()) if name.startswith("case_")}


def main():
    misses = set()
    if KNOWN_MISSES.exists():
        misses = {line.split()[0] for line in KNOWN_MISSES.read_text().splitlines() if line.strip() and not line.startswith("#")}
    unexpected = 0
    for name, function in CASES.items():
        try:
            passed = function()
        except Exception as error:
            passed = False
            print(f"     {name} raised {error!r}")
        listed = f"model_{name}" in misses
        if not passed:
            unexpected += not listed
        print(f"{'ok  ' if passed else 'FAIL'} model_{name}{' (listed miss)' if not passed and listed else ''}")
    return 1 if unexpected else 0


if __name__ == "__main__":
    sys.exit(main())
