# Datasheet curves and results table

import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np

from .measure import hann_power
from .model_sndr import run_model
from .modulator import input_suppression_linear, noise_transfer
from .parameters import OSR, LoopParameters

SIZE = (6.4, 3.6)
DPI = 90


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def read_values(run):
    """Rows of the sign-off run's values table: row, where, value, unit, netlist."""
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no sign-off values; run make test first")
    with path.open() as stream:
        rows = list(csv.DictReader(stream))
    if not rows or set(rows[0]) < {"row", "where", "value"}:
        raise ValueError(f"{path} holds no values table")
    return rows


def run_folder(run, bench, where):
    """Folder of one bench run, from a place such as 'ss_cold mode=0 sample 2'."""
    name = re.sub(r"\s+sample\s+", "_sample_", where.strip())
    name = re.sub(r"\s+mode=", "_mode_", name)
    folder = Path(run) / "spec" / bench / name
    if not folder.is_dir():
        raise FileNotFoundError(f"no run folder {folder}")
    return folder


def figure_from_log(folder, name):
    """A figure that a command bench printed as 'name = value'."""
    text = (Path(folder) / "command.log").read_text()
    match = re.search(rf"^{name} = (\S+)$", text, re.MULTILINE)
    if not match:
        raise ValueError(f"{folder}/command.log holds no {name}")
    return float(match.group(1))


def worst(rows, row):
    chosen = [r for r in rows if r["row"] == row and r["value"] not in ("", None)]
    if not chosen:
        raise ValueError(f"the values table holds no {row}")
    return min(chosen, key=lambda r: float(r["value"]))


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    print(f"datasheet: wrote {path}", flush=True)


def spectrum(run, mode, path):
    """NCF output spectrum of the transistor run at tt against frequency in MHz."""
    plt = pyplot()
    folder = run_folder(run, "sndr", f"tt mode={mode}")
    out = np.loadtxt(folder / "ncf_output.txt")
    sndr = figure_from_log(folder, "sndr_db")
    fs = 1.0 / {0: 10e-9, 1: 20e-9}[mode]
    power = hann_power(out)
    frequency = np.arange(power.size) * fs / out.size / 1e6
    figure, axis = plt.subplots(figsize=SIZE)
    axis.semilogx(frequency[1:], 10 * np.log10(power[1:] / power.max()), lw=0.9)
    axis.axvspan(frequency[1], fs / (2 * OSR) / 1e6, color="0.9", label="signal band")
    axis.set_xlabel("Frequency (MHz)")
    axis.set_ylabel("dB relative to the tone")
    axis.set_ylim(-110, 5)
    axis.set_title(f"Transistors (extracted core), tt, {fs / 1e6:.0f} MS/s, -6 dBFS, "
                   f"256 samples: {sndr:.1f} dB SNDR", fontsize=9)
    axis.grid(True, which="both", lw=0.3)
    axis.legend(loc="lower right")
    save(figure, path)


def amplitude_sweep(run, path, amplitudes=np.arange(-70.0, 0.1, 5.0)):
    """Model SNDR against input amplitude at the worst model_sndr run of each mode."""
    plt = pyplot()
    rows = read_values(run)
    figure, axis = plt.subplots(figsize=SIZE)
    for mode in (0, 1):
        mode_rows = [r for r in rows if r["row"] == "model_sndr" and f"mode={mode}" in r["where"]]
        chosen = worst(mode_rows, "model_sndr")
        params = LoopParameters.load(run_folder(run, "model", chosen["where"]) / "parameters.json")
        print(f"datasheet: model amplitude sweep at {chosen['where']}", flush=True)
        sndr = [run_model(params, a, 16384).sndr_db for a in amplitudes]
        axis.plot(amplitudes, sndr, marker="o", ms=3, label=f"{chosen['where']}")
    axis.axhline(52, color="0.5", lw=0.8, ls="--", label="52 dB")
    axis.set_xlabel("Input amplitude (dBFS)")
    axis.set_ylabel("SNDR (dB)")
    axis.set_title("Model, worst corner and sample, 16384 cycles, calibrated", fontsize=9)
    axis.grid(True, lw=0.3)
    axis.legend(fontsize=8)
    save(figure, path)


def transfer_functions(run, path):
    """Stage NTFs and the STF of the model at tt, 100 MS/s."""
    plt = pyplot()
    folder = sorted((Path(run) / "spec" / "model").glob("tt_mode_0*"))
    if not folder:
        raise FileNotFoundError("no tt model run in mode 0")
    params = LoopParameters.load(folder[0] / "parameters.json")
    fs = 1.0 / params.period
    frequency = np.logspace(4, np.log10(fs / 2 * 0.999), 300)
    ntf1, ntf2 = noise_transfer(params, frequency)
    stf = np.array([abs(stage1_signal_transfer(params, f)) for f in frequency])
    figure, axis = plt.subplots(figsize=SIZE)
    axis.semilogx(frequency / 1e6, 20 * np.log10(np.abs(ntf1)), label="NTF stage 1")
    axis.semilogx(frequency / 1e6, 20 * np.log10(np.abs(ntf2)), label="NTF stage 2")
    axis.semilogx(frequency / 1e6, 20 * np.log10(np.abs(ntf1 * ntf2)), label="NTF1 x NTF2")
    axis.semilogx(frequency / 1e6, 20 * np.log10(stf), label="STF")
    axis.axvspan(frequency[0] / 1e6, fs / (2 * OSR) / 1e6, color="0.9")
    axis.set_xlabel("Frequency (MHz)")
    axis.set_ylabel("dB")
    axis.set_title(f"Model, {folder[0].name}, sampled loop", fontsize=9)
    axis.grid(True, which="both", lw=0.3)
    axis.legend(fontsize=8)
    save(figure, path)


def stage1_signal_transfer(params, frequency):
    """D1 per unit input (both in full scale) at one frequency."""
    from .modulator import VS, loop_response, open_loop_input
    open_loop = open_loop_input(params, frequency)
    gain = loop_response(params, frequency)[0][VS, 0] / params.flash1_step
    return open_loop[VS] / params.flash1_step / (1.0 - gain) * params.full_scale


def suppression_curve(run, path):
    """Model suppression against frequency at each corner, with the transistor points."""
    plt = pyplot()
    figure, axis = plt.subplots(figsize=SIZE)
    frequency = np.logspace(5, np.log10(5e6), 80)
    for folder in sorted((Path(run) / "spec" / "agreement").iterdir()):
        if not (folder / "parameters.json").is_file():
            continue
        params = LoopParameters.load(folder / "parameters.json")
        curve = [input_suppression_linear(params, f) for f in frequency]
        line, = axis.semilogx(frequency / 1e6, curve, label=f"model, {folder.name}")
        axis.plot(2.0, figure_from_log(folder, "transistor_db"), "o", color=line.get_color(),
                  label=f"extracted core, {folder.name}")
    axis.axhline(20, color="0.5", lw=0.8, ls="--")
    axis.set_xlabel("Frequency (MHz)")
    axis.set_ylabel("Suppression at V1 (dB)")
    axis.set_title("Input suppression at trim code 4, 100 MS/s", fontsize=9)
    axis.grid(True, which="both", lw=0.3)
    axis.legend(fontsize=7)
    save(figure, path)


def trim_codes(run, path):
    """Trim code and suppression of every suppression run."""
    plt = pyplot()
    rows = read_values(run)
    chosen = [r for r in rows if r["row"] == "trim_code_range"]
    trimmed = {r["where"]: float(r["value"]) for r in rows if r["row"] == "suppression_trimmed"}
    if not chosen:
        raise ValueError("the values table holds no trim codes")
    labels = [r["where"].replace(" mode=0", "") for r in chosen]
    figure, axis = plt.subplots(figsize=SIZE)
    axis.bar(range(len(chosen)), [float(r["value"]) for r in chosen], color="0.6")
    for index, r in enumerate(chosen):
        axis.text(index, float(r["value"]) + 0.1, f"{trimmed.get(r['where'], float('nan')):.1f} dB",
                  ha="center", fontsize=7)
    axis.set_xticks(range(len(chosen)), labels, rotation=30, ha="right", fontsize=7)
    axis.set_ylim(0, 7)
    axis.set_ylabel("R_FF trim code")
    axis.set_title("Trim code chosen at each corner and sample, with the trimmed suppression", fontsize=9)
    save(figure, path)


POWER_BLOCKS = [
    ("ref_mw", "Bias, DAC reference and common-mode levels"),
    ("ota_mw", "OTA and its CMFB"),
    ("dac1_mw", "DAC1 with its common-mode sinks"),
    ("gm2_mw", "Gm2, its CMFB, fold currents and DAC3"),
    ("comparators_mw", "Ten comparator preamplifiers and both ladders"),
    ("digital_mw", "Clock buffers, latches and DAC drivers, static"),
]


def power_table(run, path, label):
    """Power by block at tt: static currents of each block, and the rest of the running total."""
    lines = [".. Generated by python3 -m coarsemash.datasheet from the sign-off run named below;",
             "   do not edit by hand.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Block (tt, 1.2 V)", "     - 100 MS/s (mW)", "     - 50 MS/s (mW)"]
    static, totals = {}, {}
    for mode in (0, 1):
        folder = run_folder(run, "power_blocks", f"tt mode={mode}")
        text = (folder / "run.log").read_text()
        static[mode] = {}
        for key, _ in POWER_BLOCKS + [("static_mw", "")]:
            match = re.search(rf"^{key} = (\S+)", text, re.MULTILINE)
            if not match:
                raise ValueError(f"{folder}/run.log holds no {key}")
            static[mode][key] = float(match.group(1))
        try:
            totals[mode] = figure_from_log(run_folder(run, "sndr", f"tt mode={mode}"), "power_mw")
        except (FileNotFoundError, ValueError) as error:
            print(f"datasheet: no whole-modulator power in mode {mode}: {error}", flush=True)
            totals[mode] = None

    def total(mode, value):
        return "not measured" if totals[mode] is None else f"{value(totals[mode]):.3f}"

    for key, name in POWER_BLOCKS:
        lines += [f"   * - {name}", f"     - {static[0][key]:.3f}", f"     - {static[1][key]:.3f}"]
    lines += ["   * - Switching (whole-modulator run less the static sum)",
              f"     - {total(0, lambda x: x - static[0]['static_mw'])}",
              f"     - {total(1, lambda x: x - static[1]['static_mw'])}",
              "   * - Total (whole-modulator run)", f"     - {total(0, lambda x: x)}",
              f"     - {total(1, lambda x: x)}",
              "", f"Run: {label}.", ""]
    Path(path).write_text("\n".join(lines))
    print(f"datasheet: wrote {path}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="coarsemash datasheet curves")
    parser.add_argument("--run", default="build/signoff/coarsemash", help="sign-off run folder")
    parser.add_argument("--analog-run", default="build/signoff/s1_core",
                        help="sign-off run folder of the drawn core")
    parser.add_argument("--out", default="doc", help="folder for the images and the table")
    parser.add_argument("--label", required=True, help="name of the sign-off run for the table")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    results_table([arguments.run, arguments.analog_run],
                  ["signoff/coarsemash.toml", "signoff/s1_core.toml"], out / "results.rst",
                  arguments.label)
    power_table(arguments.run, out / "power.rst", arguments.label)

    # draw every curve that the run can give, and fail at the end if one is missing
    curves = [(spectrum, (0, out / "spectrum_tt_mode0.png")),
              (spectrum, (1, out / "spectrum_tt_mode1.png")),
              (amplitude_sweep, (out / "model_sndr_amplitude.png",)),
              (transfer_functions, (out / "transfer_functions.png",)),
              (suppression_curve, (out / "suppression_frequency.png",)),
              (trim_codes, (out / "trim_codes.png",))]
    missing = []
    for draw, extra in curves:
        try:
            draw(arguments.run, *extra)
        except (FileNotFoundError, ValueError) as error:
            print(f"datasheet: {extra[-1]} not drawn: {error}", flush=True)
            missing.append(extra[-1])
    return 1 if missing else 0



SOURCES = {
    "sndr": "extracted core, schematic rest",
    "suppression": "extracted core, schematic rest",
    "stability": "extracted core, schematic rest",
    "agreement": "extracted core against the model",
    "model": "model from schematic block simulations",
    "ncf_bench": "RTL in Icarus",
    "ncf_reset": "RTL in Icarus",
    "ncf_flow": "OpenROAD flow, slow and fast",
    "input_branch": "extracted core alone",
}


def spec_rows(configs):
    """Every [[spec]] of the configurations and the files they include, in order."""
    import tomllib
    rows = []
    for config in configs:
        data = tomllib.loads(Path(config).read_text())
        included = data.get("include")
        if included:
            rows += spec_rows([included])
        rows += data.get("spec", [])
    return rows


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']}{unit}")
    if "max" in row:
        parts.append(f"at most {row['max']}{unit}")
    return " and ".join(parts) + (" (stretch)" if row.get("stretch") else "")


def pending_keys(path="signoff/pending"):
    keys = set()
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            keys.add(line.split()[0])
    return keys


def results_table(runs, configs, path, label, pending="signoff/pending"):
    """Results table in reStructuredText: every row, where it ran, its figures and their source."""
    open_rows = pending_keys(pending)
    lines = [".. Generated by python3 -m coarsemash.datasheet from the sign-off run named below;",
             "   do not edit by hand.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Limit", "     - Runs", "     - Figures", "     - Source", "     - Status"]
    values = []
    for run in runs:
        values += read_values(run)
    for row in spec_rows(configs):
        name = row["name"]
        found = [float(v["value"]) for v in values if v["row"] == name and v["value"] not in ("", None)]
        places = sorted({v["where"] for v in values if v["row"] == name})
        bench = row["figure"].split(".")[0]
        unit = f" {row['unit']}" if row.get("unit") else ""
        if found:
            figures = (f"{min(found):.4g} to {max(found):.4g}{unit}" if len(found) > 1
                       else f"{found[0]:.4g}{unit}")
        else:
            figures = "no figure"
        missing = len(places) - len(found)
        runs_text = f"{len(places)} ({', '.join(sorted({p.split()[0] for p in places}))})"
        if missing > 0:
            runs_text += f", {missing} without a figure"
        inside = [("min" not in row or x >= row["min"]) and ("max" not in row or x <= row["max"])
                  for x in found]
        if not found:
            status = "not measured"
        elif all(inside) and missing <= 0:
            status = "met"
        else:
            status = "missed" + (" (stretch)" if row.get("stretch") else "")
        if any(key.endswith(f":{name}") for key in open_rows):
            status += ", open"
        lines += [f"   * - {name}", f"     - {limit_text(row)}", f"     - {runs_text}",
                  f"     - {figures}", f"     - {SOURCES.get(bench, 'schematic')}", f"     - {status}"]
    lines += ["", f"Run: {label}.", ""]
    Path(path).write_text("\n".join(lines))
    print(f"datasheet: wrote {path}", flush=True)


if __name__ == "__main__":
    sys.exit(main())
