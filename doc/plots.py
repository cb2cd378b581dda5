import csv
import json
import os
import re
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:red", "fast": "tab:green"}
MARK_BEGIN = "<!-- results: written by doc/plots.py (make datasheet); edit the script, not this table -->"
MARK_END = "<!-- end of results -->"
MODEL_BEGIN = "<!-- model: written by doc/plots.py (make datasheet); edit the script, not this table -->"
MODEL_END = "<!-- end of model -->"

MODEL_ROWS = [
    ("A_0_db", "OTA gain A_0 with its load", "dB", "{:.1f}"),
    ("f_0_khz", "OTA bandwidth omega_0/2 pi", "kHz", "{:.0f}"),
    ("C_in_ff", "C_in at X (OTA, plates, wiring)", "fF", "{:.0f}"),
    ("C_1_ff", "C_1, MIM units", "fF", "{:.0f}"),
    ("C_S_ff", "C_S, S's admittance less M1's coupling into its drain", "fF", "{:.0f}"),
    ("C_2_ff", "C_2", "fF", "{:.1f}"),
    ("g_m1_us", "g_m1", "uS", "{:.0f}"),
    ("g_ds1_us", "g_ds1", "uS", "{:.2f}"),
    ("R_bias_mohm", "sink's output resistance R_bias", "MOhm", "{:.0f}"),
    ("R_p_mohm", "pseudo-resistor R_p", "MOhm", "{:.0f}"),
    ("R_d16_kohm", "R_d at code 16", "kOhm", "{:.3f}"),
    ("C_out16_ff", "C_out at code 16, with the 200 fF load", "fF", "{:.0f}"),
    ("G_0", "current gain G_0, eq. (7)", "", "{:.2f}"),
    ("f_p2_mhz", "pole pair omega_p2/2 pi, eq. (5)", "MHz", "{:.1f}"),
    ("m", "damping m, eq. (6)", "", "{:.3f}"),
    ("bw_mhz", "bandwidth, eq. (12)", "MHz", "{:.1f}"),
    ("f_low_khz", "low corner 1/(2 pi R_p C_2)", "kHz", "{:.1f}"),
    ("zt16_kohm", "Zt at 1 MHz, code 16", "kOhm", "{:.1f}"),
    ("code", "code the tester chose", "", "{:d}"),
    ("zt_code_kohm", "model Zt at that code", "kOhm", "{:.2f}"),
    ("zt_tran_kohm", "tester's Zt at that code, transistors", "kOhm", "{:.2f}"),
    ("err_pct", "model against transistors (row model_agreement)", "%", "{:.2f}"),
    ("zt10_err_pct", "the same on |Zt| at 10 MHz (row model_zt_10m)", "%", "{:.2f}"),
    ("f_low_err_pct", "the same on the low corner (row model_f_low)", "%", "{:.2f}"),
    ("noise_err_pct", "the same on the noise at 10 MHz (row model_noise_10m)", "%", "{:.2f}"),
    ("C_2_r1_ff", "C_2 at RANGE = 1", "fF", "{:.1f}"),
    ("f_0_r1_khz", "OTA bandwidth at RANGE = 1, switched compensation on", "kHz", "{:.0f}"),
    ("m_r1", "damping m at RANGE = 1", "", "{:.3f}"),
    ("zt_r1_model_kohm", "model Zt at RANGE = 1, the same code", "kOhm", "{:.2f}"),
    ("zt_r1_tran_kohm", "tester's Zt at RANGE = 1, transistors", "kOhm", "{:.2f}"),
    ("err_r1_pct", "model against transistors at RANGE = 1 (row range1_model_agreement)", "%", "{:.2f}"),
    ("in_10m_r1_pa", "input noise at 10 MHz, RANGE = 1", "pA/rtHz", "{:.3f}"),
    ("in_10m_pa", "input noise at 10 MHz", "pA/rtHz", "{:.3f}"),
    ("v_nd_nv", "OTA differential input noise at 10 MHz", "nV/rtHz", "{:.2f}"),
    ("i_sink_pa", "sinks' differential noise at 10 MHz", "pA/rtHz", "{:.2f}"),
]

# RESULTS TABLE
# One line a row of signoff/ctia.toml: the least, the typical-corner and the greatest value over
# every corner and sample that the row ran, with the netlist its bench simulated.

ROWS = [
    ("zt_trimmed", "Zt at 1 MHz after trim, 27 C", "min 291, max 309"),
    ("zt_trimmed_mismatch", "Zt after trim, mismatch (8 samples)", "min 291, max 309"),
    ("zt_trimmed_source", "the same against the sensor's source current", "min 291, max 309"),
    ("zt_trimmed_source_mismatch", "the same, mismatch (8 samples)", "min 291, max 309"),
    ("function_corners", "Zt at 1 MHz before trim, code 16", "244 to 360"),
    ("function_mismatch", "Zt before trim, mismatch (8 samples)", "244 to 360"),
    ("band_flatness", "flatness 100 kHz to 10 MHz, codes 0/16/31", "max 3"),
    ("peaking", "peaking, codes 0/16/31", "max 1"),
    ("band_flatness_source", "flatness against the source current", "max 3"),
    ("peaking_source", "peaking against the source current", "max 1"),
    ("f_low", "low corner, 85 C", "max 30"),
    ("noise_10m", "input noise at 10 MHz", "max 1.5"),
    ("noise_10m_source", "the same against the source current", "max 1.5"),
    ("power", "power", "max 1.0"),
    ("cmfb_pm", "CMFB phase margin", "min 55"),
    ("dm_loop_pm", "signal loop phase margin", "min 45"),
    ("servo_pm", "servo phase margin", "min 55"),
    ("sink_loop_pm", "sink loop phase margin", "min 45"),
    ("startup", "start-up", "max 200"),
    ("cm_offset", "S common mode against VCM, mismatch", "-15 to 15"),
    ("g_headroom", "G headroom at 1 MHz", "min 150"),
    ("largest_input_distortion", "HD at 10 nA peak, 100 kHz", "max 1"),
    ("largest_input_compression", "compression at 10 nA peak", "max 1"),
    ("pseudo_resistance", "pseudo-resistor Rp", "100 to 250"),
    ("switch_resistance", "trim switch on-resistance", "max 677"),
    ("ota_gain", "OTA gain with its load", "min 60"),
    ("ota_gain_iref", "the same at IREF 8 and 12 uA", "min 60"),
    ("sink_output_resistance", "sinks' least output resistance over S's swing", "min 32"),
    ("sink_output_resistance_iref", "the same at IREF 8 and 12 uA", "min 32"),
    ("saturation_margin", "least V_DS - V_DSAT, bias-critical devices, IREF 8 to 12 uA", "min 50"),
    ("model_agreement", "model against transistors, trimmed Zt", "max 2"),
    ("model_zt_10m", "model against transistors, |Zt| at 10 MHz", "max 5"),
    ("model_f_low", "model against transistors, low corner", "max 10"),
    ("model_noise_10m", "model against transistors, noise at 10 MHz", "max 10"),
    ("trim_tempco", "trimmed Zt over -20 to 85 C (stretch)", "max 5"),
    ("cm_rejection", "common-mode input rejection, 100 kHz", "min 50"),
    ("cm_rejection_mismatch", "the same, mismatch (8 samples)", "min 40"),
    ("supply_rejection", "supply rejection, 10 mV on VDD at 1 MHz", "min 50"),
]

ROWS_RANGE1 = [
    ("range1_zt_trimmed", "Zt at 1 MHz with the RANGE = 0 code, 27 C", "min 97, max 103"),
    ("range1_zt_trimmed_mismatch", "the same, mismatch (8 samples)", "min 97, max 103"),
    ("range1_band_flatness", "flatness 100 kHz to 10 MHz, codes 0/16/31", "max 3"),
    ("range1_peaking", "peaking, codes 0/16/31", "max 1"),
    ("range1_peaking_iref", "the same at IREF 8 and 12 uA", "max 1"),
    ("range1_f_low", "low corner, 85 C", "max 30"),
    ("range1_noise_10m", "input noise at 10 MHz", "max 1.5"),
    ("range1_noise_10m_iref", "the same at IREF 8 and 12 uA", "max 1.5"),
    ("range1_largest_input_distortion", "HD at 30 nA peak, 100 kHz", "max 1"),
    ("range1_largest_input_compression", "compression at 30 nA peak", "max 1"),
    ("range1_dm_loop_pm", "signal loop phase margin", "min 45"),
    ("range1_dm_loop_pm_iref", "the same at IREF 8 and 12 uA", "min 45"),
    ("range1_cmfb_pm", "CMFB phase margin", "min 55"),
    ("range1_servo_pm", "servo phase margin", "min 55"),
    ("range1_cmfb_pm_iref", "CMFB phase margin at IREF 8 and 12 uA", "min 55"),
    ("range1_servo_pm_iref", "servo phase margin at IREF 8 and 12 uA", "min 55"),
    ("range1_largest_input_distortion_iref", "HD at 30 nA at IREF 8 and 12 uA", "max 1"),
    ("range1_largest_input_compression_iref", "compression at 30 nA at IREF 8 and 12 uA", "max 1"),
    ("range1_startup", "start-up", "max 200"),
    ("range1_cm_rejection", "common-mode input rejection, 100 kHz", "min 50"),
    ("range1_supply_rejection", "supply rejection, 10 mV on VDD at 1 MHz", "min 50"),
    ("range_change_zt", "Zt 100 us after a range change, against settled", "max 1"),
    ("range_change_cm", "S common mode against VCM 100 us after it", "-15 to 15"),
    ("range1_model_agreement", "model against transistors, Zt at 1 MHz", "max 2"),
    ("range1_power", "power", "max 1.0"),
]

# The netlist that each bench simulates (README, "Layout"): the macro's flat extraction, routes
# included; a block's own extraction; the blocks' extractions wired leaf by leaf with the routes as
# lumped loads, where a loop is opened at a block's port; or, for stab_sink, which opens a loop
# inside the output pair, that block's schematic.
SOURCES = {
    "extracted macro": {"func", "ac", "noise", "power", "startup", "large", "sat", "cm", "rej", "trim",
                        "tempco", "rchange"},
    "extracted block": {"ota", "pr", "sink", "trim_ron"},
    "extracted blocks, routes lumped": {"stab_dm", "stab_cmfb", "stab_servo"},
    "output pair's schematic": {"stab_sink"},
    "model against extracted macro": {"model"},
}
CONFIGS = ("signoff/ctia.limits.toml", "signoff/ctia.toml")


def row_benches():
    benches = {}
    for path in CONFIGS:
        with open(path, "rb") as f:
            for spec in tomllib.load(f).get("spec", []):
                benches[spec["name"]] = spec["figure"].split(".")[0]
    return benches


def read_values(path):
    rows = {}
    with open(path, newline="") as f:
        for line in csv.DictReader(f):
            rows.setdefault(line["row"], []).append(line)
    if not rows:
        sys.exit(f"plots: {path} holds no values")
    return rows


def source(row, benches):
    for text, names in SOURCES.items():
        if benches.get(row) in names:
            return text
    sys.exit(f"plots: no netlist is known for row {row}'s bench")


def results_table(values, run):
    benches = row_benches()
    lines = [MARK_BEGIN, "",
             f"From {run}. The source column names the netlist that the row's bench simulated (README,",
             "Layout). Typ is the tt corner without mismatch at IREF 10 uA where the row runs there, else",
             "the tt values' mean.", "",
             "| parameter | min | typ | max | unit | limit | source |", "|---|---|---|---|---|---|---|"]
    for entry in ROWS + [None] + ROWS_RANGE1:
        if entry is None:
            lines += ["", "At RANGE = 1, with the code that the trim found at RANGE = 0:", "",
                      "| parameter | min | typ | max | unit | limit | source |", "|---|---|---|---|---|---|---|"]
            continue
        row, text, limit = entry
        if row not in values:
            sys.exit(f"plots: no values of row {row}")
        entries = values[row]
        numbers = [float(e["value"]) for e in entries]
        typ = [float(e["value"]) for e in entries if e["where"].split()[0] == "tt"
               and "sample" not in e["where"] and "iref" not in e["where"]]
        if not typ:
            typ = [float(e["value"]) for e in entries if e["where"].startswith("tt")]
        typ_text = f"{sum(typ) / len(typ):.4g}" if typ else "-"
        lines.append(f"| {text} | {min(numbers):.4g} | {typ_text} | {max(numbers):.4g} | "
                     f"{entries[0]['unit']} | {limit} | {source(row, benches)} |")
    lines += ["", MARK_END]
    return "\n".join(lines)


def model_table(pop, run):
    lines = [MODEL_BEGIN, "", f"From {run}, each corner without mismatch.", "",
             "| quantity | " + " | ".join(CORNERS) + " | unit |", "|---|---|---|---|---|"]
    for key, text, unit, form in MODEL_ROWS:
        cells = [form.format(pop["corners"][c]["model"][key]) for c in CORNERS]
        lines.append(f"| {text} | " + " | ".join(cells) + f" | {unit} |")
    spread_lines = ["", "| Monte Carlo, 1000 dies | " + " | ".join(CORNERS) + " |", "|---|---|---|---|"]
    for key, text in (("before_mean_kohm", "mean before trim (kOhm)"),
                      ("before_sd_pct", "sd before trim (%)"),
                      ("after_min_kohm", "least after trim (kOhm)"),
                      ("after_max_kohm", "greatest after trim (kOhm)"),
                      ("after_sd_pct", "sd after trim (%)"),
                      ("after_within", "share within 300 kOhm +-3 %"),
                      ("r1_before_sd_pct", "RANGE = 1 at code 16, sd (%)"),
                      ("r1_after_min_kohm", "RANGE = 1 at the trimmed code, least (kOhm)"),
                      ("r1_after_max_kohm", "RANGE = 1 at the trimmed code, greatest (kOhm)"),
                      ("r1_after_within", "RANGE = 1 share within 100 kOhm +-3 %"),
                      ("after_src_min_kohm", "least after trim, source-referred (kOhm)"),
                      ("after_src_max_kohm", "greatest after trim, source-referred (kOhm)"),
                      ("after_src_within", "share within 300 kOhm +-3 %, source-referred"),
                      ("rejected", "rejected by the tester")):
        cells = []
        for c in CORNERS:
            value = pop["corners"][c]["population"][key]
            cells.append(f"{100 * value:.1f} %" if key.endswith("within") else
                         (str(value) if key == "rejected" else f"{value:.2f}"))
        spread_lines.append(f"| {text} | " + " | ".join(cells) + " |")
    sigma_lines = ["", "| spread drawn (relative sd) | " + " | ".join(CORNERS) + " |", "|---|---|---|---|"]
    branch_names = ("base branch", "bit 4 branch", "bit 3 branch", "bit 2 branch", "bit 1 branch",
                    "bit 0 branch")
    for k, text in enumerate(branch_names):
        cells = [f"{100 * pop['corners'][c]['sigma']['sigma_branches'][k]:.3f} %" for c in CORNERS]
        sigma_lines.append(f"| trim array {text}, 8 model-bench samples | " + " | ".join(cells) + " |")
    for key, text in (("sigma_k", "current gain, 8 model-bench samples"),
                      ("sigma_blocks", "untrimmed Zt from the branches and the gain"),
                      ("sigma_zt", "untrimmed Zt, function_mismatch's 8 samples"),
                      ("sigma_rest", "rest drawn beside them")):
        cells = [f"{100 * pop['corners'][c]['sigma'][key]:.3f} %" for c in CORNERS]
        sigma_lines.append(f"| {text} | " + " | ".join(cells) + " |")
    cells = [f"{pop['corners'][c]['sigma']['corr_base_k']:+.2f}" for c in CORNERS]
    sigma_lines.append("| correlation of the base branch with the current gain | " + " | ".join(cells) + " |")
    return "\n".join(lines + spread_lines + sigma_lines + ["", MODEL_END])


def write_block(datasheet, begin, end, table):
    with open(datasheet) as f:
        text = f.read()
    pattern = re.escape(begin) + ".*?" + re.escape(end)
    if not re.search(pattern, text, flags=re.S):
        sys.exit(f"plots: {datasheet} has no marker {begin[:20]}...")
    with open(datasheet, "w") as f:
        f.write(re.sub(pattern, lambda _: table, text, flags=re.S))


# CURVES

def finish(fig, out, text):
    fig.text(0.01, 0.01, text, fontsize=6, color="0.35", va="bottom")
    fig.tight_layout(rect=(0, 0.07, 1, 1))
    fig.savefig(out)


def zt_curves(pop, out, run):
    fig, ax = plt.subplots(figsize=(5.5, 3.4), dpi=110)
    styles = {0: ":", 16: "-", 31: "--"}
    for corner in CORNERS:
        c = pop["corners"][corner]["curves"]
        for code, style in styles.items():
            ax.semilogx(c["f_hz"], c[f"zt_code{code}_kohm"], style, color=COLOURS[corner],
                        label=f"{corner}, code {code}")
        ax.semilogx(c["f_hz"], c["zt_r1_code16_kohm"], "-.", color=COLOURS[corner],
                    label=f"{corner}, code 16, RANGE = 1")
    ax.axvspan(1e5, 1e7, color="0.93")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("|Zt| (kOhm)")
    ax.set_ylim(0, 420)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=6, ncol=3, loc="upper right")
    ax.set_title("Zt against frequency, codes 0, 16, 31 and RANGE = 1 at 16 (model)", fontsize=9)
    finish(fig, out, f"model, parameters from {run}")


def noise_curves(pop, values, out, run, model_run):
    fig, ax = plt.subplots(figsize=(5.5, 3.4), dpi=110)
    for corner in CORNERS:
        n = pop["corners"][corner]["noise"]
        ax.loglog(n["f_hz"], n["in_pa"], color=COLOURS[corner], label=f"{corner}, model")
    for e in values.get("noise_10m", []):
        corner = e["where"].split()[0]
        if corner in COLOURS:
            ax.loglog([1e7], [float(e["value"])], "o", color=COLOURS[corner],
                      label=f"{corner}, .noise extracted")
    ax.axhline(1.5, color="k", lw=0.6, ls="--")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("input noise (pA/rtHz)")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=6, loc="upper left")
    ax.set_title("Input-referred differential current noise", fontsize=9)
    finish(fig, out, f"lines: model from {model_run}\npoints: .noise from {run}")


def trim_law(pop, out, run):
    fig, ax = plt.subplots(figsize=(5.5, 3.4), dpi=110)
    for corner in CORNERS:
        c = pop["corners"][corner]
        ax.plot(range(32), c["curves"]["trim_law_kohm"], color=COLOURS[corner], label=f"{corner}, model")
        t = c["trim_tran"]
        ax.plot([16], [t["zt_pre_ohm"] / 1e3], "s", color=COLOURS[corner], ms=4)
        ax.plot([t["code"]], [t["zt_ohm"] / 1e3], "o", color=COLOURS[corner], ms=4,
                label=f"{corner}, tester on transistors")
    ax.axhspan(291, 309, color="0.9")
    ax.set_xlabel("trim code")
    ax.set_ylabel("|Zt| at 1 MHz (kOhm)")
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=6)
    ax.set_title("Trim law (squares: code 16 before trim, dots: after)", fontsize=9)
    finish(fig, out, f"model and tester from {run}")


def spread(pop, out, run, prefix="", limits=(291, 309), labels=("before", "after"), xlabel="Zt (kOhm)",
           title="Zt at 1 MHz before and after trim (model Monte Carlo)", note=""):
    fig, axes = plt.subplots(1, 3, figsize=(6.5, 2.6), dpi=110, sharey=True)
    for ax, corner in zip(axes, CORNERS):
        p = pop["corners"][corner]["population"]
        ax.hist(p[f"{prefix}before_kohm"], bins=30, color="0.6", label=labels[0])
        ax.hist(p[f"{prefix}after_kohm"], bins=30, color=COLOURS[corner], alpha=0.8, label=labels[1])
        for limit in limits:
            ax.axvline(limit, color="k", lw=0.6, ls="--")
        ax.set_title(f"{corner}: {p['dies']} dies", fontsize=8)
        ax.set_xlabel(xlabel, fontsize=7)
        ax.tick_params(labelsize=6)
    axes[0].legend(fontsize=6)
    fig.suptitle(title, fontsize=9)
    finish(fig, out, f"model, spreads from {run} and function_mismatch{note}")


def range_change(folder, out, run):
    fig, axes = plt.subplots(2, 1, figsize=(5.5, 4.2), dpi=110, sharex=True)
    for name, label, colour in (("up", "RANGE 0 to 1", "tab:blue"), ("down", "RANGE 1 to 0", "tab:orange")):
        path = f"{folder}/rchange_{name}.txt"
        try:
            rows = [line.split() for line in open(path) if line.strip()]
            t = [float(r[0]) * 1e6 for r in rows]
            vod = [float(r[1]) * 1e3 for r in rows]
            cm = [float(r[3]) * 1e3 for r in rows]
        except (OSError, ValueError, IndexError) as exc:
            sys.exit(f"plots: {path}: {exc}")
        axes[0].plot(t, vod, lw=0.3, color=colour, label=label)
        axes[1].plot(t, cm, lw=0.8, color=colour, label=label)
    for ax in axes:
        ax.axvline(10, color="k", lw=0.6, ls=":")
        ax.axvspan(110, 115, color="0.9")
        ax.grid(True, lw=0.3)
    axes[0].set_ylim(-6, 6)
    axes[0].set_ylabel("v_od (mV), clipped at 6")
    axes[1].set_ylabel("S common mode - VCM (mV)")
    axes[1].set_xlabel("time (us); RANGE changes at 10 us, read at 110 to 115 us")
    axes[0].legend(fontsize=6, loc="upper right")
    axes[0].set_title("Range change with a 10 nA, 1 MHz tone, tt (extracted macro)", fontsize=9)
    finish(fig, out, f"benches/rchange.sp at tt, from {run}")


def main(argv):
    if len(argv) != 6:
        sys.exit("usage: plots.py POPULATION_JSON VALUES_CSV DATASHEET OUT_DIR RUN_NAME")
    pop_path, values_path, datasheet, out_dir, run = argv[1:]
    with open(pop_path) as f:
        pop = json.load(f)
    values = read_values(values_path)
    model_run = "signoff sim signoff/ctia.toml model at tt, slow, fast (make model-records)"
    zt_curves(pop, f"{out_dir}/zt_frequency.png", model_run)
    noise_curves(pop, values, f"{out_dir}/noise.png", run, model_run)
    trim_law(pop, f"{out_dir}/trim_law.png", model_run)
    spread(pop, f"{out_dir}/trim_spread.png", model_run)
    spread(pop, f"{out_dir}/trim_spread_range1.png", model_run, prefix="r1_", limits=(97.5, 102.5),
           labels=("code 16", "trimmed code"), xlabel="Zt at RANGE = 1 (kOhm)",
           title="RANGE = 1 at code 16 and at the RANGE = 0 trim code (model Monte Carlo)",
           note="\ndashed: the tester's 100 kOhm +-2.5 %")
    range_change(os.path.join(os.path.dirname(values_path), "rchange", "tt"), f"{out_dir}/range_change.png", run)
    write_block(datasheet, MARK_BEGIN, MARK_END, results_table(values, run))
    write_block(datasheet, MODEL_BEGIN, MODEL_END, model_table(pop, model_run))


if __name__ == "__main__":
    main(sys.argv)
