import csv
import math
import pathlib
import sys

CORNERS = ["tt", "slow_cold", "fast_hot"]
TEMPERATURES = ["-40", "0", "27", "55", "85"]
CORNER_TEMPERATURES = {"tt": "27", "slow_cold": "-40", "fast_hot": "85"}


def read(path):
    if not path.is_file():
        sys.exit(f"records_tables.py: no {path}")
    with path.open() as source:
        return list(csv.DictReader(source))


def centre_tables(folder):
    for corner in CORNERS:
        rows = read(folder / corner / "records.csv")
        centre = {(row["temperature"], int(row["code"])): float(row["bp_f0_khz"]) for row in rows}
        missing = [(temperature, code) for temperature in TEMPERATURES for code in range(16) if (temperature, code) not in centre]
        if missing:
            sys.exit(f"records_tables.py: {corner} lacks {missing[:3]}")
        print(f"\nModel f0 at {corner} (kHz) and its change from 27 C (%)\n")
        print("| Code | " + " | ".join(f"{temperature} C" for temperature in TEMPERATURES) + " | Worst change (%) |")
        print("|---" * (len(TEMPERATURES) + 2) + "|")
        for code in range(16):
            reference = centre[("27", code)]
            cells = [f"{centre[(temperature, code)]:.2f}" for temperature in TEMPERATURES]
            change = max((centre[(temperature, code)] - reference) / reference * 100 for temperature in TEMPERATURES)
            drop = min((centre[(temperature, code)] - reference) / reference * 100 for temperature in TEMPERATURES)
            worst = change if abs(change) >= abs(drop) else drop
            print(f"| {code} | " + " | ".join(cells) + f" | {worst:+.2f} |")
        steps = [min((centre[(temperature, code + 1)] - centre[(temperature, code)]) / centre[(temperature, code)] * 100
                     for code in range(15)) for temperature in TEMPERATURES]
        print(f"\nSmallest step between codes: " + ", ".join(f"{step:.2f} % at {temperature} C"
                                                          for step, temperature in zip(steps, TEMPERATURES)))


def thd_tables(folder, linearity):
    transistors = {}
    if linearity.is_file():
        for row in read(linearity):
            if abs(float(row["amplitude_na"]) - 300) < 1:
                transistors[(row["corner"], int(row["code"]))] = float(row["lp_thd_dbc"])
    print("\nLow-pass THD at 0.3 uA and f0/5, model against the extracted core (dBc)\n")
    print("| Code | " + " | ".join(f"{corner} model | {corner} core" for corner in CORNERS) + " |")
    print("|---" * (1 + 2 * len(CORNERS)) + "|")
    model = {}
    for corner in CORNERS:
        for row in read(folder / corner / "thd.csv"):
            model[(corner, int(row["code"]), float(row["amplitude_ua"]))] = float(row["lp_thd_dbc"])
    for code in range(16):
        cells = []
        for corner in CORNERS:
            cells.append(f"{model[(corner, code, 0.3)]:.1f}")
            core = transistors.get((corner, code))
            cells.append("" if core is None else f"{core:.1f}")
        print(f"| {code} | " + " | ".join(cells) + " |")
    amplitudes = sorted({amplitude for (_, _, amplitude) in model})
    for corner in CORNERS:
        print(f"\nModel low-pass THD against peak input at f0/5 at {corner} (dBc)\n")
        print("| Code | " + " | ".join(f"{amplitude:g} uA" for amplitude in amplitudes) + " |")
        print("|---" * (1 + len(amplitudes)) + "|")
        for code in range(16):
            print(f"| {code} | " + " | ".join(f"{model[(corner, code, amplitude)]:.1f}" for amplitude in amplitudes) + " |")


def ideal(output, frequency, f0, q):
    s = 2j * math.pi * frequency
    omega0 = 2 * math.pi * f0
    denominator = s * s + s * omega0 / q + omega0 * omega0
    numerators = {"lp": -omega0 * omega0, "hp": -s * s, "bp": s * omega0 / q, "bs": s * s + omega0 * omega0,
                  "ap": s * s - s * omega0 / q + omega0 * omega0}
    return numerators[output] / denominator


def response_errors(folder):
    """Largest magnitude error of the five outputs against the ideal biquad at the model's own f0 and Q,
    from f0/10 to 10 f0, with the band-stop notch (f0/1.5 to 1.5 f0) left out."""
    print("\nLargest magnitude error of the five model responses against the ideal biquad, f0/10 to 10 f0 (dB)\n")
    print("| Code | " + " | ".join(CORNERS) + " |")
    print("|---" * (1 + len(CORNERS)) + "|")
    worst = {}
    for corner in CORNERS:
        centres = {int(row["code"]): (float(row["bp_f0_khz"]) * 1e3, float(row["bp_q"]))
                   for row in read(folder / corner / "records.csv") if row["temperature"] == CORNER_TEMPERATURES[corner]}
        for row in read(folder / corner / "responses.csv"):
            code = int(row["code"])
            frequency = float(row["frequency_hz"])
            f0, q = centres[code]
            if not f0 / 10.01 <= frequency <= 10.01 * f0:
                continue
            if row["output"] == "bs" and abs(math.log(frequency / f0)) < math.log(1.5):
                continue
            error = abs(20 * math.log10(float(row["magnitude"]) / abs(ideal(row["output"], frequency, f0, q))))
            worst[(corner, code)] = max(worst.get((corner, code), 0.0), error)
    for code in range(16):
        print(f"| {code} | " + " | ".join(f"{worst[(corner, code)]:.2f}" for corner in CORNERS) + " |")


def main(arguments):
    if len(arguments) != 2:
        sys.exit("usage: records_tables.py RECORDS_FOLDER LINEARITY_CSV")
    folder = pathlib.Path(arguments[0])
    centre_tables(folder)
    response_errors(folder)
    thd_tables(folder, pathlib.Path(arguments[1]))


if __name__ == "__main__":
    main(sys.argv[1:])
