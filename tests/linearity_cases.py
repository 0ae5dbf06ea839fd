import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import run_measure_tests as harness

harness.WORK = harness.ROOT / sys.argv[1]
harness.CASE_FOLDER = harness.WORK / "cases"
deck = "benches/linearity.sp"
code0 = (deck, ".param code=15", ".param code=0")
one_tone = (deck, ".param steps=8", ".param steps=0")
cases = [
    {"name": "cubic", "params": {"lp_cubic": 0.04}, "expect": {
        "lp_thd_dbc_300na": (-40.4, -39.4), "lp_thd_dbc_212na": (-46.4, -45.4), "input_40dbc_na": (294, 303),
        "input_40dbc_thd_dbc": (-40.1, -39.9),
        "bracket_below_na": (211, 213), "bracket_above_na": (299, 301), "f0_khz": (99.5, 100.5), "code_pins": (15, 15)}},
    {"name": "cubic_four_times", "params": {"lp_cubic": 0.16}, "expect": {
        "input_40dbc_na": (145, 153), "input_40dbc_thd_dbc": (-40.1, -39.9)}},
    {"name": "tail_code15", "stand_in": ["ideal_top_bias.spice"], "edit": [one_tone], "expect": {
        "unit_tail_na": (99, 101), "gm3_tail_na": (1980, 2020)}},
    {"name": "tail_code0", "stand_in": ["ideal_top_bias.spice"], "edit": [code0, one_tone], "expect": {
        "gm3_tail_na": (495, 505), "f0_khz": (24.8, 25.2), "code_pins": (0, 0)}},
    {"name": "forced_sink", "params": {"gm3_limit": "500n"}, "edit": [
        (deck, ".param forced=0", ".param forced=-200n"), (deck, ".param amplitude=0.3u", ".param amplitude=0.1u"),
        one_tone], "expect": {
        "forced_na": (-201, -199), "lp_dc_na_100na": (190, 210), "lp_error_db_100na": (-0.3, 0.3), "input_40dbc_na": None}},
    {"name": "forced_collapse", "params": {"gm3_limit": "500n"}, "edit": [
        (deck, ".param forced=0", ".param forced=700n"), (deck, ".param amplitude=0.3u", ".param amplitude=0.1u"),
        one_tone], "expect": {
        "lp_dc_na_100na": (-510, -450), "lp_error_db_100na": (-1000, -20), "lp_thd_dbc_100na": None}},
    {"name": "no_ib", "expect": {"unit_tail_na": None, "gm3_tail_na": None, "lp_thd_dbc_300na": (-200, -80)}},
    {"name": "no_bandpass", "params": {"bp_sign": 0}, "expect": {
        "f0_khz": None, "lp_thd_dbc_300na": None, "input_40dbc_na": None}},
    {"name": "no_lowpass", "params": {"lp_sign": 0}, "expect": {
        "lp_thd_dbc_300na": None, "input_40dbc_na": None, "input_40dbc_thd_dbc": None}},
    {"name": "not_bracketed", "params": {"lp_cubic": 0.001}, "edit": [(deck, ".param steps=8", ".param steps=1")], "expect": {
        "lp_thd_dbc_424na": (-80, -60), "lp_thd_dbc_600na": None, "input_40dbc_na": None}},
]
misses = set()
if harness.KNOWN_MISSES.exists():
    misses = {line.split()[0] for line in harness.KNOWN_MISSES.read_text().splitlines() if line.strip() and not line.startswith("#")}
failed = unexpected = 0
for case in cases:
    case["bench"] = "linearity"
    problems = harness.run(case)
    listed = f"linearity_{case['name']}" in misses
    failed += bool(problems)
    unexpected += bool(problems) and not listed
    status = "ok   " if not problems else "FAIL " + ("(listed miss) " if listed else "")
    print(status + "linearity_" + case["name"] + (": " + "; ".join(problems) if problems else ""))
print(f"{len(cases) - failed} passed, {failed} failed")
sys.exit(1 if unexpected else 0)
