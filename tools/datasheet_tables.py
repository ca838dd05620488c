# ----------------------------------------------------------------------------
# datasheet_tables.py   Datasheet tables from the last signoff runs
# ----------------------------------------------------------------------------
"""Usage: python3 tools/datasheet_tables.py RUN_NAME

Rewrites the blocks of doc/datasheet.rst that lie between the lines
'.. generated: NAME' and '.. end generated' from build/signoff/*/ as the last
`signoff run` of each configuration left them. RUN_NAME names that run in
the text (for example 'the CI run of 1a2b3c4'). A missing report, row or
block fails.
"""

import csv
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT      = Path(__file__).resolve().parent.parent
DATASHEET = ROOT / "doc/datasheet.rst"
BLOCKS    = ["pf_core", "pf_lobuf", "pf_bbsf", "pf_bias"]
CONFIGS   = {"potash_front": "signoff/potash_front.toml",
             **{block: f"signoff/{block}.toml" for block in BLOCKS}}

# how each bench's figures are made
SOURCE = {
    "receive":    "transistors, blocks extracted",
    "lna":        "transistors, blocks extracted",
    "pdcurrent":  "transistors, blocks extracted",
    "powerup":    "transistors, blocks extracted",
    "offset":     "transistors, blocks extracted",
    "model":      "model, blocks extracted",
    "coils":      "lumped coil models",
    "bias_start": "transistors, pf_bias extracted",
    "lobuf":      "transistors, pf_lobuf extracted",
    "bbsf":       "transistors, pf_bbsf extracted",
    "core":       "transistors, pf_core extracted",
    "seq_sim":    "RTL in Icarus",
    "seq_flow":   "stock OpenROAD flow",
    "vco":        "transistors, PLL schematics",
    "div":        "transistors, PLL schematics",
    "cp":         "transistors, pf_pfdcp schematic, pf_bias extracted",
    "pll_model":  "model from PLL block runs",
}

STAGE_FIGURES = [
    ("lna_gain_db",   "LNA voltage gain, port EMF to mixer gates", "dB"),
    ("lna_nf_db",     "LNA noise figure", "dB"),
    ("lna_iip3_dbm",  "LNA IIP3, from a two-tone run with the LO parked", "dBm"),
    ("lna_s11_db",    "S11 at 2.45 GHz, mixer gates as the only load", "dB"),
    ("mixer_cg_db",   "Mixer conversion gain, gates to IF nodes", "dB"),
    ("mixer_nf_db",   "Mixer and followers, noise figure at the gates", "dB"),
    ("mixer_iip3_mv", "Mixer IIP3 at the gates, two-tone run, differential peak", "mV"),
    ("mixer_static_iip3_mv", "Mixer IIP3 from the static transfer, for comparison", "mV"),
    ("bb_gain_db",    "Follower gain at 10 MHz, loaded", "dB"),
    ("bb_iip3_mv",    "Follower IIP3, differential peak", "mV"),
    ("bb_p1db_mv",    "Follower 1 dB compression, differential peak", "mV"),
    ("cg_db",         "Conversion gain, model, over half the source EMF", "dB"),
    ("cg_chain_db",   "Conversion gain, chain on transistors, over half the source EMF", "dB"),
    ("iip3_dbm",      "Cascade IIP3", "dBm"),
    ("nf_dsb_db",     "Cascade noise figure, double side band", "dB"),
    ("nf_db",         "Cascade noise figure, image folded in", "dB"),
    ("offset_mv",     "Output offset, nominal devices", "mV"),
    ("lo_out_mv",     "LO at the outputs, differential peak", "mV"),
    ("lo_port_dbm",   "LO back at RFIN", "dBm"),
    ("wake_ns",       "Wake-up from time constants, latest REF phase", "ns"),
]


def fail(message):
    print(f"datasheet_tables: {message}", file=sys.stderr)
    sys.exit(1)


# ============================================================================
# Inputs
# ============================================================================

def load_config(path):
    """A configuration with its includes folded in, rows and benches listed."""
    data = tomllib.loads((ROOT / path).read_text())
    rows, benches = [], []
    for included in [data.get("include")] if isinstance(data.get("include"), str) else data.get("include", []):
        more = load_config(included)
        rows += more["rows"]
        benches += more["benches"]
    rows += data.get("spec", [])
    benches += data.get("bench", [])
    return {"rows": rows, "benches": benches}


def load_run(name):
    folder = ROOT / "build/signoff" / name
    try:
        report = json.loads((folder / "report.json").read_text())
        with open(folder / "spec/values.csv") as handle:
            values = list(csv.DictReader(handle))
    except (OSError, ValueError) as error:
        fail(f"cannot read the {name} run: {error}")
    spec = report["checks"]["spec"]
    status = {item["name"]: item for item in spec["items"]}

    # stretch rows gate nothing and appear only as notes
    for note in spec.get("notes", []):
        match = re.match(r"^stretch row (\w+), (\w+):? (.*)$", note)
        if match:
            met = match.group(2) in ("met", "measured")
            status[match.group(1)] = {"status": "pass" if met else "fail",
                                      "text": f"{match.group(2)} {match.group(3)}"}
    return report, values, status


def model_figures():
    logs = sorted((ROOT / "build/signoff/potash_front/spec/model").glob("tt*/command.log"))
    if not logs:
        fail("no model run at tt")
    figures = {}
    for line in logs[0].read_text().splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]

PLL_FIGURES = [
    ("vco", "f_b0_low_ghz",   "VCO band 0 at VTUNE = 0.25 V", "GHz"),
    ("vco", "f_b0_vdd_ghz",   "VCO band 0 at VTUNE = VDD, the fastest", "GHz"),
    ("vco", "f_b3_low_ghz",   "VCO band 3 at VTUNE = 0.25 V", "GHz"),
    ("vco", "f_b3_high_ghz",  "VCO band 3 at VTUNE = VDD - 0.25 V", "GHz"),
    ("vco", "band_2440",      "Band nearest 2.44 GHz at VTUNE = VDD/2", ""),
    ("vco", "v_low",          "Lowest VTUNE of the channels, each in its band", "V"),
    ("vco", "margin_high",    "VDD less the highest VTUNE of the channels", "V"),
    ("vco", "band_overlap",   "Least overlap of adjacent bands, share of a band", ""),
    ("vco", "kvco_ghz_v",     "Kvco at 2.44 GHz in its band", "GHz/V"),
    ("vco", "vtune_cap_pf",   "Control-node capacitance at the locked VTUNE", "pF"),
    ("vco", "vtune_rf_mv",    "RF at the varactors, pump node held, peak to peak", "mV"),
    ("vco", "oxide_peak_v",   "Worst oxide voltage of the VCO's devices", "V"),
    ("vco", "idd_ma",         "VCO and squarers, supply current", "mA"),
    ("vco", "swing_v",        "Squarer output swing", "V"),
    ("vco", "duty_pct",       "Squarer duty cycle", "%"),
    ("vco", "idd_pd_ua",      "VCO power-down current", "uA"),
    ("div", "count",          "Divider count, CH = 2, 2.85 GHz clock", ""),
    ("div", "fin_ghz",        "Divider input during the count", "GHz"),
    ("div", "idd_ma",         "Divider chain, supply current", "mA"),
    ("cp", "icp_ua",          "Pump current at VCTRL = 0.6 V", "uA"),
    ("cp", "mismatch_pct",    "Up and down apart, 0.25 V to VDD - 0.25 V", "%"),
    ("cp", "buffer_pm_deg",   "Idle buffer phase margin", "deg"),
    ("cp", "reset_ps",        "PFD reset overlap", "ps"),
    ("cp", "preset_v",        "VCTRL preset in power-down", "V"),
    ("cp", "idd_ua",          "PFD and pump, supply current", "uA"),
    ("cp", "pd_ua",           "PFD and pump, power-down current", "uA"),
    ("pll_model", "band",            "Band kept by the search, CH = 2", ""),
    ("pll_model", "search_us",       "Search, PLLPD falling to the loop closing", "us"),
    ("pll_model", "v_lock",          "Locked VTUNE, CH = 2", "V"),
    ("pll_model", "kvco_ghz_v",      "Kvco at the locked VTUNE", "GHz/V"),
    ("pll_model", "c3_pf",           "VCO control node, fitted as C3", "pF"),
    ("pll_model", "c_total_pf",      "Filter and control node capacitance, fitted", "pF"),
    ("pll_model", "crossover_mhz",   "Loop crossover", "MHz"),
    ("pll_model", "pm_deg",          "Phase margin, continuous time", "deg"),
    ("pll_model", "pm_sampled_deg",  "Phase margin less half a REF period", "deg"),
    ("pll_model", "lock_time_us",    "Lock time from PLLPD falling, search included", "us"),
    ("pll_model", "pn_est_100k_dbc", "Phase noise estimate at 100 kHz", "dBc/Hz"),
    ("pll_model", "pn_est_1000k_dbc", "Phase noise estimate at 1 MHz", "dBc/Hz"),
]


def printed_figures(bench, corner):
    """Figures that one bench printed at one corner in the potash_front run."""
    folder = ROOT / "build/signoff/potash_front/spec" / bench / corner
    for name in ("command.log", "run.log"):
        if (folder / name).exists():
            figures = {}
            for line in (folder / name).read_text().splitlines():
                match = re.match(r"^(\w+)\s+=\s+(\S+)$", line.strip())
                if match:
                    try:
                        figures[match.group(1)] = float(match.group(2))
                    except ValueError:
                        pass
            return figures
    fail(f"no {bench} run at {corner}")


def pll_lines():
    runs = {(bench, corner): printed_figures(bench, corner)
            for bench in ("vco", "div", "cp", "pll_model") for corner in CORNERS}
    lines = []
    for bench, key, about, unit in PLL_FIGURES:
        cells = []
        for corner in CORNERS:
            value = runs[(bench, corner)].get(key)
            if value is None:
                fail(f"the {bench} run at {corner} printed no {key}")
            cells.append(number(value))
        lines.append([f"{about} ({unit})" if unit else about, *cells])
    return lines


# ============================================================================
# Formatting
# ============================================================================

def number(value):
    return f"{value:.4g}"


def limit(row):
    unit = row.get("unit", "")
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g} {unit}".strip())
    if "max" in row:
        parts.append(f"at most {row['max']:g} {unit}".strip())
    text = ", ".join(parts) or "none"
    return text + (" (stretch)" if row.get("stretch") else "")


def table(header, lines):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    out = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    for line in lines:
        out.append("  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip())
    out.append(rule)
    return out


# ============================================================================
# Tables
# ============================================================================

def row_lines(rows, values, status):
    lines, unmet = [], []
    for row in rows:
        name = row["name"]
        bench = row["figure"].split(".")[0]
        found = [value for value in values if value["row"] == name]
        item = status.get(name)
        if item is None:
            fail(f"row {name} is not in the report")
        unit = row.get("unit", "")
        if not found:
            lines.append([name, limit(row), "", "", "not measured", SOURCE.get(bench, bench)])
            unmet.append((name, item["text"]))
            continue
        # mismatch samples give only their worst
        typical = [float(value["value"]) for value in found
                   if value["where"].startswith("tt") and "sample" not in value["where"]]
        figures = [float(value["value"]) for value in found]
        higher_is_worse = "max" in row and "min" not in row
        if "min" in row and "max" in row:
            worst = max(figures, key=lambda figure: max(row["min"] - figure, figure - row["max"]))
        elif higher_is_worse:
            worst = max(figures)
        else:
            worst = min(figures)
        where = next(value["where"] for value in found if float(value["value"]) == worst)
        tt_text = " / ".join(dict.fromkeys(number(figure) for figure in typical))
        lines.append([name, limit(row), f"{tt_text} {unit}".strip() if typical else "",
                      f"{number(worst)} {unit}".strip(), where, SOURCE.get(bench, bench)])
        if item["status"] != "pass":
            unmet.append((name + (" (stretch)" if row.get("stretch") else ""), item["text"]))
    return lines, unmet


def drawn(reports):
    """Area and extracted wiring of each drawn block, and the sum."""
    lines, total = [], 0.0
    for block in BLOCKS:
        figures = reports[block].get("figures", {})
        area, wiring = figures.get(f"{block}.area_um2"), figures.get(f"{block}.wiring_fF")
        if area is None or wiring is None:
            fail(f"the {block} run gave no area or wiring")
        total += area
        lines.append([block, f"{area:,.0f} um2", f"{wiring:.1f} fF"])
    lines.append(["Drawn blocks in all", f"{total:,.0f} um2", ""])
    return lines


def blocks(run_name):
    front = load_config(CONFIGS["potash_front"])
    locked = load_config("signoff/potash_front.limits.toml")["rows"]
    locked_names = {row["name"] for row in locked}
    own = [row for row in front["rows"] if row["name"] not in locked_names]

    _, front_values, front_status = load_run("potash_front")

    header = ["Row", "Limit", "tt", "Worst", "Worst at", "Source"]
    spec_lines, spec_unmet = row_lines(locked, front_values, front_status)
    own_lines, own_unmet = row_lines(own, front_values, front_status)

    # each drawn block's own configuration and row
    reports, block_lines, block_unmet = {}, [], []
    for block in BLOCKS:
        report, values, status = load_run(block)
        reports[block] = report
        lines, unmet_rows = row_lines(load_config(CONFIGS[block])["rows"], values, status)
        block_lines += lines
        block_unmet += unmet_rows

    figures = model_figures()
    stage_lines = []
    for key, about, unit in STAGE_FIGURES:
        if key not in figures:
            fail(f"the model run printed no {key}")
        stage_lines.append([about, f"{number(figures[key])} {unit}"])

    unmet = spec_unmet + own_unmet + block_unmet
    unmet_lines = [f"* {name}: {text}" for name, text in unmet] or ["Every row is met."]

    note = f".. Written by tools/datasheet_tables.py from {run_name}."
    return {
        "specification": [note, ""] + table(header, spec_lines),
        "own":           [note, ""] + table(header, own_lines + block_lines),
        "model":         [note, ""] + table(["Figure (tt)", "Value"], stage_lines),
        "drawn":         [note, ""] + table(["Block", "Area", "Wiring capacitance"], drawn(reports)),
        "pll":           [note, ""] + table(["Figure", *CORNERS], pll_lines()),
        "unmet":         [note, ""] + unmet_lines,
    }


def main():
    if len(sys.argv) != 2:
        fail("usage: datasheet_tables.py RUN_NAME")
    generated = blocks(sys.argv[1])
    text = DATASHEET.read_text().splitlines()
    out, index, seen = [], 0, set()
    while index < len(text):
        line = text[index]
        match = re.match(r"^\.\. generated: (\w+)$", line)
        out.append(line)
        index += 1
        if not match:
            continue
        name = match.group(1)
        if name not in generated:
            fail(f"unknown block {name}")
        while index < len(text) and text[index] != ".. end generated":
            index += 1
        if index == len(text):
            fail(f"block {name} has no end")
        out += [""] + generated[name] + [""]
        seen.add(name)
    missing = set(generated) - seen
    if missing:
        fail(f"doc/datasheet.rst lacks the blocks {', '.join(sorted(missing))}")
    DATASHEET.write_text("\n".join(out) + "\n")


if __name__ == "__main__":
    main()
