#!/usr/bin/env python3
"""Write doc/results.rst and the generated tables of doc/datasheet.rst from the last whole signoff run."""
import argparse
import csv
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))

from akebi_rxfront.testmode import load_constants, predict_gain_db  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "ss_bcs_hot"]


def read_csv(path):
    if not path.is_file():
        sys.exit(f"error: {path} is missing; run signoff run signoff/rxfront.toml first")
    with open(path) as handle:
        return list(csv.DictReader(handle))


def table(header, rows):
    widths = [max(len(str(x)) for x in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * w for w in widths)
    line = lambda cells: "  ".join(str(c).ljust(w) for c, w in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(header), rule, *[line(r) for r in rows], rule, ""])


def netlist_lines(folder):
    """One line for each block: extracted where signoff simulated its layout."""
    files = sorted(folder.glob("*.spice")) if folder.is_dir() else []
    if not files:
        sys.exit(f"error: no netlists in {folder}")
    lines = []
    for path in files:
        block, _, kind = path.name.removesuffix(".spice").partition(".")
        lines.append(f"- {block}: {'schematic' if kind == 'schematic' else 'extracted from its layout'}")
    return lines


def margin(limit, worst):
    """Distance of the worst value inside its limit ('at least A', 'at most B' or both)."""
    value = float(worst)
    distances = []
    for part in limit.split(","):
        words = part.split()
        if len(words) != 3 or words[0] != "at" or words[1] not in ("least", "most"):
            sys.exit(f"error: limit {limit!r} is not 'at least' or 'at most'")
        bound = float(words[2])
        distances.append(value - bound if words[1] == "least" else bound - value)
    return min(distances)


def signoff_table(path):
    """Rows of the table.md that signoff leaves: about, limit, worst, unit, where, least, greatest, status."""
    rows = []
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise ValueError(f"{path}: unexpected row {line!r}")
        rows.append(cells)
    return rows


def verdicts(spec):
    """signoff's own table of the run: each row's limit, worst value, where, margin and status."""
    body = []
    for about, limit, worst, unit, where, _, _, status in signoff_table(spec / "table.md"):
        if not worst or "stretch" in status:
            continue
        body.append([about, limit, f"{worst} {unit}".strip(), where, f"{margin(limit, worst):.4g}", status])
    return body


def runs(spec, bench):
    folder = spec / bench
    if not folder.is_dir():
        sys.exit(f"error: no runs of {bench} in {spec}")
    return sorted(p for p in folder.iterdir() if p.is_dir() and "sample" not in p.name)


# datasheet rows: row, parameter, conditions, what the figure is simulated on
CHARACTERISTICS = [
    ("gain", "Conversion gain, source EMF to IF load", "-46 dBm, LO -10 and 0 dBm", "extracted core"),
    ("function", "Conversion gain after a supply ramp, mode set by the logic", "-46 dBm, LO -10 dBm", "extracted core"),
    ("gain_mismatch", "Conversion gain, 8 mismatch samples", "tt, LO -10 dBm", "extracted core"),
    ("compression", "Gain at -26 dBm against -46 dBm", "LO -10 and 0 dBm", "extracted core"),
    ("iip3", "Cascade IIP3", "2.45 and 2.46 GHz, -40 dBm a tone, LO -10 dBm", "model"),
    ("iip3_transistors", "Cascade IIP3 of the whole circuit", "as above, LO -10 and 0 dBm", "extracted core"),
    ("model_gain", "Model conversion gain against the transistors", "-46 dBm, LO -10 dBm", "model"),
    ("nf", "DSB noise figure (estimate from .noise)", "LO -10 and 0 dBm", "extracted core"),
    ("s11", "S11, worst over 2.4 to 2.5 GHz", "", "extracted core"),
    ("s11_mismatch", "S11, 8 mismatch samples", "tt", "extracted core"),
    ("q1_r_opt", "LNA optimum source resistance at RFIN", "2.45 GHz", "extracted core"),
    ("stability", "Least Edwards-Sinsky mu, 0.1 to 20 GHz", "LNA with its mixer load", "extracted core"),
    ("vce", "Largest HBT V_CE, normal mode", "-26 dBm, LO -10 and 0 dBm", "extracted core"),
    ("vce_testmode", "Largest HBT V_CE, TM=01", "", "extracted core"),
    ("power", "Supply power, VCC and VDDD", "normal mode", "extracted core"),
    ("tm_error", "Test-mode prediction error", "LO -10 and 0 dBm", "extracted core"),
    ("tm_error_mismatch", "Test-mode prediction error, 8 mismatch samples", "tt", "extracted core"),
    ("tm01_offset", "IFP - IFN DC difference in TM=01", "", "extracted core"),
    ("tm01_offset_mismatch", "IFP - IFN DC difference in TM=01, 8 mismatch samples", "tt", "extracted core"),
    ("tm10_monitor", "TM=10 ATEST current against (I_LNA + I_MIX)/20", "ATEST at 1.2 V", "extracted core"),
    ("tm10_bias_shift", "LNA current in TM=10 against TM=00", "", "extracted core"),
    ("tm11_as_normal", "Conversion gain in TM=11 against TM=00", "", "extracted core"),
    ("logic_bench", "Mode logic testbench failures", "every code and power-up", "RTL"),
    ("flow_violations", "Mode logic routing violations", "stock OpenROAD flow", "routed gates"),
    ("flow_slack_slow", "Mode logic worst slack, slow Liberty", "1.08 V, 125 C, 5% derate", "routed gates"),
    ("flow_slack_fast", "Mode logic worst slack, fast Liberty", "1.32 V, -40 C, 5% derate", "routed gates"),
]

# README rows: row, figure, bench, what the figure is simulated on
SUMMARY = [
    ("gain", "Conversion gain, -46 dBm", "conv", "extracted core"),
    ("function", "Gain from a supply ramp through the mode logic", "chain", "extracted core"),
    ("compression", "Compression at -26 dBm", "conv", "extracted core"),
    ("iip3", "Cascade IIP3", "model", "model of the extracted core"),
    ("model_gain", "Model gain against the transistors", "model", "model and extracted core"),
    ("iip3_transistors", "Cascade IIP3, two tones at -40 dBm a tone", "twotone", "extracted core"),
    ("nf", "DSB noise figure (swept-DC-LO estimate from .noise)", "noise", "extracted core"),
    ("s11", "S11, worst over 2.4 to 2.5 GHz", "s11", "extracted core"),
    ("vce", "Largest HBT V_CE, normal mode at -26 dBm", "conv", "extracted core"),
    ("vce_testmode", "Largest HBT V_CE, TM=01", "testmode", "extracted core"),
    ("tm_error", "Test-mode prediction error", "testmode", "extracted core"),
    ("tm10_screen", "TM=10 current at ATEST", "tm10", "extracted core"),
    ("power", "Supply power at typical, VCC and VDDD", "power", "extracted core"),
    ("stability", "Least Edwards-Sinsky mu, 0.1 to 20 GHz", "stability", "extracted core"),
    ("gain_mismatch", "Gain over eight mismatch samples at tt", "conv", "extracted core"),
    ("q1_r_opt", "LNA optimum source resistance at RFIN", "s11", "extracted core"),
    ("logic_bench", "Mode logic testbench failures", "logic", "RTL"),
    ("flow_violations", "Mode logic routing violations", "flow", "routed gates"),
    ("flow_slack_slow", "Mode logic worst slack, slow Liberty", "flow", "routed gates"),
    ("flow_slack_fast", "Mode logic worst slack, fast Liberty", "flow", "routed gates"),
]

MODEL_STAGES = [
    ("lna_open_gain_db", "LNA open-circuit gain, source EMF to LNA output (dB)"),
    ("lna_zout_re_ohm", "LNA output impedance Z_out, real part (ohm)"),
    ("lna_zout_im_ohm", "LNA output impedance Z_out, imaginary part (ohm)"),
    ("mix_zin_re_ohm", "Mixer side input impedance Z_in, real part (ohm)"),
    ("mix_zin_im_ohm", "Mixer side input impedance Z_in, imaginary part (ohm)"),
    ("lna_gain_db", "LNA gain into Z_in, composed (dB)"),
    ("lna_nf_db", "LNA noise figure (dB)"),
    ("lna_iip3_dbm", "LNA IIP3 (dBm)"),
    ("mix_gain_db", "Mixer and buffer gain, LNA output to IF (dB)"),
    ("mix_nf_db", "Mixer and buffer DSB noise figure (dB)"),
    ("mix_iip3_input_dbm", "Mixer and buffer IIP3, referred to RFIN (dBm)"),
    ("gain_db", "Model conversion gain (dB)"),
    ("transistor_gain_db", "Chain transient conversion gain (dB)"),
    ("nf_dsb_db", "Model DSB noise figure (dB)"),
    ("compression_db", "Model compression at -26 dBm (dB)"),
    ("iip3_dbm", "Model cascade IIP3 (dBm)"),
]


def spec_rows():
    """Every row by name, from the included limits and the project's own rows."""
    rows = {}
    for path in (ROOT / "signoff" / "rxfront.limits.toml", ROOT / "signoff" / "rxfront.toml"):
        for row in tomllib.loads(path.read_text()).get("spec", []):
            rows[row["name"]] = row
    return rows


def recorded(row):
    """The LNA's small-signal figures are stretch rows with a bound of zero: a record, not a limit."""
    return bool(row.get("stretch")) and row["name"].startswith("q1_")


def limits():
    """Each row's bounds, from the included limits and the project's own rows."""
    bounds = {}
    for row in spec_rows().values():
        parts = []
        if "min" in row:
            parts.append(f">= {row['min']:g}")
        if "max" in row:
            parts.append(f"<= {row['max']:g}")
        if recorded(row):
            parts = ["recorded"]
        bounds[row["name"]] = ", ".join(parts)
    return bounds


def characteristics(values):
    bounds = limits()
    body = []
    for row, parameter, conditions, source in CHARACTERISTICS:
        entries = [value for value in values if value["row"] == row]
        if not entries:
            sys.exit(f"error: row {row} has no figure in the run")
        numbers = [float(value["value"]) for value in entries]
        typical = [value["value"] for value in entries
                   if value["where"] in ("tt", "tt lo_dbm=-10")]
        body.append([parameter, conditions, f"{min(numbers):.4g}", f"{float(typical[0]):.4g}" if typical else "",
                     f"{max(numbers):.4g}", entries[0]["unit"], bounds.get(row, ""), source])
    return table(["Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Limit", "Simulated on"], body)


def bound_words(row):
    """A row's bounds as signoff words them: 'at least A', 'at most B' or both."""
    words = []
    if "min" in row:
        words.append(f"at least {row['min']:g}")
    if "max" in row:
        words.append(f"at most {row['max']:g}")
    return ", ".join(words)


def summary(values, rows):
    """README's table: typical, and worst over the corners with where it falls."""
    body = []
    for name, figure, bench, source in SUMMARY:
        entries = [value for value in values if value["row"] == name]
        if not entries or name not in rows:
            sys.exit(f"error: row {name} has no figure in the run or no limit")
        row, unit = rows[name], entries[0]["unit"]
        with_unit = lambda number: f"{number} {unit}".rstrip()
        typical = [value["value"] for value in entries if value["where"] in ("tt", "tt lo_dbm=-10")]
        typical = with_unit(f"{float(typical[0]):.4g}") if typical else ""
        numbers = [float(value["value"]) for value in entries]

        # recorded rows show their span, one-corner rows no worst
        if recorded(row):
            worst, limit = with_unit(f"{min(numbers):.4g} to {max(numbers):.4g}"), "recorded"
        else:
            bounds = bound_words(row)
            limit = ", ".join(with_unit(part) for part in bounds.split(", "))
            stretch = rows.get(f"{name}_stretch")
            if stretch:
                limit += f", stretch {with_unit(bound_words(stretch))} at typical"
            worst = ""
            if len(entries) > 1:
                entry = min(entries, key=lambda value: margin(bounds, value["value"]))
                number, corner = float(entry["value"]), entry["where"].partition(" ")[0]
                worst = f"{with_unit(f'{number:.4g}')} ({corner})"
        body.append(f"| {figure} | {bench} | {source} | {typical} | {worst} | {limit} |")
    header = ["| Figure | Bench | Netlist | Typical | Worst | Limit |", "|---|---|---|---|---|---|"]
    return "\n".join(header + body) + "\n"


def vce_worst(spec, bench, name=lambda device: device):
    """Largest V_CE over the bench's runs for each device name, and the run where it occurs."""
    worst = {}
    for folder in runs(spec, bench):
        for entry in read_csv(folder / "vce_peaks.csv"):
            key = name(entry["device"])
            value = float(entry["vce_max_v"])
            if key not in worst or value > worst[key][0]:
                worst[key] = (value, folder.name.replace("_lo_dbm_", " LO "))
    return worst


def vce_summary(spec):
    """Largest V_CE of each HBT group (parallel copies merged) in normal mode and in TM=01."""
    group = lambda device: re.sub(r"_\d+$", "", device.removeprefix("xdut."))
    normal, test = vce_worst(spec, "conv", group), vce_worst(spec, "testmode", group)
    body = [[key] + [f"{value:.3f} ({where})" for value, where in (normal[key], test[key])] for key in sorted(normal)]
    return table(["HBT", "Normal mode, -26 dBm", "TM=01"], body)


def printed_figures(path):
    figures = {}
    for line in path.read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if equals and not line.startswith("note:"):
            figures[name.strip()] = float(value)
    if not figures:
        sys.exit(f"error: no figures in {path}")
    return figures


def model_tables(spec, values):
    stages = {}
    for corner in CORNERS:
        path = spec / "model" / corner / "command.log"
        if not path.is_file():
            sys.exit(f"error: {path} is missing")
        stages[corner] = printed_figures(path)
    body = [[label] + [f"{stages[c][key]:.2f}" for c in CORNERS] for key, label in MODEL_STAGES]
    stage_table = table(["figure"] + CORNERS, body)

    twotone = {}
    for value in values:
        if value["row"] == "iip3_transistors" and "sample" not in value["where"]:
            corner, _, condition = value["where"].partition(" ")
            twotone[(corner, condition)] = float(value["value"])
    body = []
    for corner in CORNERS:
        model_iip3 = stages[corner]["iip3_dbm"]
        low = twotone[(corner, "lo_dbm=-10")]
        high = twotone[(corner, "lo_dbm=0")]
        body.append([corner, f"{model_iip3:.2f}", f"{low:.2f}", f"{high:.2f}", f"{model_iip3 - low:+.2f}"])
    comparison = table(["corner", "model", "twotone, LO -10 dBm", "twotone, LO 0 dBm", "model - twotone (LO -10 dBm)"], body)
    return stage_table, comparison


# test-mode constants: key, what it is, its name in the tester's equation
CONSTANTS = [
    ("lo_transition_db", "LO-transition factor", "k_lo"),
    ("parasitic_db", "Parasitic-capacitance factor at the quad", "k_par"),
    ("if_response_db", "IF response at 250 MHz against 10 MHz", "k_if"),
    ("input_response_db", "Input network response at 2.45 GHz against 10 MHz", "k_in"),
    ("tg_loss_db", "TG path from the ATEST source EMF to the mixer input at 10 MHz", "k_tg"),
]


def constants_table(path):
    """The frozen constants as the tester applies them, and G_c - G_s that they add up to."""
    constants = load_constants(path)
    body = [[label, name, f"{getattr(constants, key):+.4f} dB"] for key, label, name in CONSTANTS]
    body.append(["G_c - G_s, with 20 log10(2/pi)", "", f"{predict_gain_db(0.0, constants):+.4f} dB"])
    return table(["Constant", "Name", "Value"], body)


def fill(text, name, content, comment=(".. ", ""), document="doc/datasheet.rst"):
    """Replace the block between the generated markers of name."""
    opening, closing = comment
    begin = f"{opening}generated {name}: scripts/doc_tables.py, do not edit below{closing}\n"
    end = f"{opening}end of generated {name}{closing}\n"
    start = text.find(begin)
    stop = text.find(end)
    if start < 0 or stop < start:
        sys.exit(f"error: {document} has no generated block {name}")
    return text[:start + len(begin)] + "\n" + content + "\n" + text[stop:]


def datasheet(spec, values, run, stage_table, comparison):
    path = ROOT / "doc" / "datasheet.rst"
    text = path.read_text()
    text = fill(text, "run", f"The tables marked as generated come from {run}.\n")
    text = fill(text, "characteristics", characteristics(values))
    text = fill(text, "vce", vce_summary(spec))
    text = fill(text, "model stages", stage_table)
    text = fill(text, "model iip3", comparison)
    text = fill(text, "constants", constants_table(ROOT / "benches" / "testmode_constants.toml"))
    path.write_text(text)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", default=str(ROOT / "build" / "signoff" / "rxfront" / "spec"))
    parser.add_argument("--run", required=True, help="name of the run, printed in the header")
    args = parser.parse_args()
    spec = pathlib.Path(args.spec)

    values = read_csv(spec / "values.csv")
    out = [f".. Generated by scripts/doc_tables.py from {args.run}; do not edit.", "",
           "Results over the corners", "========================", "",
           f"Every figure below comes from {args.run}, with these netlists:", "",
           *netlist_lines(spec.parent / "netlists"), "",
           "signoff labels a row 'on the schematic' while any listed block has no layout, so its",
           "own table says so for every row, although every bench instantiates the extracted core.",
           "ss_bcs_hot is the project's own corner (ss devices, bcs passives, 85 C, 2.375 V).", ""]

    # rows by corner
    rows = {}
    for value in values:
        if "sample" in value["where"]:
            continue
        corner, _, condition = value["where"].partition(" ")
        key = (value["row"], condition, value["unit"])
        rows.setdefault(key, {})[corner] = value["value"]
    body = [[row, condition, unit] + [by.get(c, "") for c in CORNERS] for (row, condition, unit), by in rows.items()]
    out += ["Rows", "----", "", table(["row", "condition", "unit"] + CORNERS, body)]

    out += ["Worst corner of each row", "------------------------", "",
            "signoff's own table of the run, with the margin of the worst value to its limit.",
            "Stretch and recorded rows, and rows not measured (they stand in signoff/pending),",
            "are left out.", "",
            table(["row", "limit", "worst", "where", "margin", "status"], verdicts(spec))]

    # V_CE of every HBT
    for bench, title in (("conv", "Normal mode at -26 dBm (conv)"), ("testmode", "TM=01 (testmode)")):
        body = [[device, f"{value:.3f}", where] for device, (value, where) in sorted(vce_worst(spec, bench).items())]
        out += [f"V_CE peaks, {title}", "-" * len(f"V_CE peaks, {title}"), "",
                "Each HBT's largest collector-emitter voltage over the corners and LO levels, and where it occurs.", "",
                table(["device", "V_CE max (V)", "run"], body)]

    # prediction factors
    factors = {}
    for folder in runs(spec, "tm_factors"):
        for entry in read_csv(folder / "factors.csv"):
            factors.setdefault(entry["factor"], {})[folder.name] = entry["value_db"]
    body = [[factor] + [by.get(c, "") for c in CORNERS] for factor, by in factors.items()]
    out += ["Test-mode prediction factors (dB)", "---------------------------------", "",
            table(["factor"] + CORNERS, body)]

    # model stages
    stage_table, comparison = model_tables(spec, values)
    out += ["Model stages", "------------", "",
            "The figures that the model bench prints at each corner, from its own block runs.", "",
            stage_table,
            "Model IIP3 against the twotone bench (dBm)", "------------------------------------------", "",
            comparison]

    (ROOT / "doc" / "results.rst").write_text("\n".join(out))
    datasheet(spec, values, args.run, stage_table, comparison)

    readme = ROOT / "README.md"
    text = fill(readme.read_text(), "results", f"From {args.run}.\n\n" + summary(values, spec_rows()),
                comment=("<!-- ", " -->"), document="README.md")
    readme.write_text(text)


if __name__ == "__main__":
    main()
