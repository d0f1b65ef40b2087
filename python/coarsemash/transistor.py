# Transistor runs of the modulator

import os
import re
import resource
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
KIT = "ihp-sg13g2"
LEVELS = ["s1_core", "stage1", "flash1", "flash2", "stage2", "coarsemash"]
D1_BITS = 3
D2_BITS = 7
SOURCE_OHMS = 50
CLOCK_EDGE = 100e-12
PIN_FARADS = 0.5e-12
CLOCK_DRIVER = ROOT / "benches" / "clock_driver.spice"
PROGRESS_SECONDS = 60

# Mismatch samples stopped with 'timestep too small' on the input pins at clock
# edges, and rshunt let the stopped decks run through. The 1 TOhm shunts leak
# 1 pA a volt from each node. KLU takes 12 to 22 % off a run with the same
# time points; it breaks .noise, so noise decks keep the Sparse solver.
TRANSIENT_OPTIONS = ".options klu method=gear reltol=1e-3 rshunt=1e12"


@dataclass
class Corner:
    """What signoff hands to a command bench for one corner and sample."""

    name: str
    header: str
    netlist: str
    folder: Path
    vdd: float
    mode: int


def bench_corner():
    return Corner(name=os.environ.get("SIGNOFF_CORNER", "?"),
                  header=os.environ["SIGNOFF_HEADER"],
                  netlist=os.environ["SIGNOFF_NETLIST"],
                  folder=Path(os.environ["SIGNOFF_DIR"]),
                  vdd=float(os.environ["SIGNOFF_VDD"]),
                  mode=int(float(os.environ.get("SIGNOFF_MODE", "0"))))


def say(text):
    """Progress line; it holds no ' = ', so signoff reads no figure from it."""
    print(text, flush=True)


def start_up_file(folder):
    """Write the ngspice start-up file that loads the kit's OSDI models."""
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    osdi = pdk_root / KIT / "libs.tech/ngspice/osdi"
    models = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
    missing = [name for name in models if not (osdi / name).exists()]
    if missing:
        raise FileNotFoundError(f"kit models missing: {', '.join(missing)}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in models]
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def run_ngspice(deck, folder):
    """Run one deck in batch mode; any ngspice error raises."""
    start_up_file(folder)
    environment = dict(os.environ, PDK=KIT)
    started = time.time()
    cpu_before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    log = Path(folder, Path(deck).stem + ".log")

    # report the elapsed time while a long run is busy
    with open(log, "w") as output:
        run = subprocess.Popen(["ngspice", "-b", Path(deck).name], cwd=folder, env=environment,
                               stdout=output, stderr=subprocess.STDOUT, text=True)
        while True:
            try:
                run.wait(timeout=PROGRESS_SECONDS)
                break
            except subprocess.TimeoutExpired:
                say(f"ngspice on {Path(deck).name}: {time.time() - started:.0f} s")
    text = log.read_text()
    if run.returncode != 0 or re.search(r"^\s*Error|fatal|aborted|timestep too small",
                                        text, re.MULTILINE | re.IGNORECASE):
        raise RuntimeError(f"ngspice failed on {deck} (see {log})")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - cpu_before
    return {"log": log, "wall_s": time.time() - started, "cpu_s": cpu}


SOLVER_COUNTS = {"iterations": "Transient iterations", "accepted": "Accepted timepoints",
                 "rejected": "Rejected timepoints"}


def solver_counts(log_text):
    """Newton iterations and accepted and rejected time points from an rusage print."""
    counts = {}
    for key, label in SOLVER_COUNTS.items():
        found = re.findall(rf"^{label} = (\d+)\s*$", log_text, re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"'{label}' printed {len(found)} times, not once")
        counts[key] = int(found[0])
    return counts


def solver_summary(log_path, cycles):
    """Progress line on the time steps of one transient run."""
    counts = solver_counts(Path(log_path).read_text())
    points = counts["accepted"] + counts["rejected"]
    return (f"time steps: {counts['accepted'] / cycles:.1f} accepted and {counts['rejected'] / cycles:.1f} "
            f"rejected a cycle, {counts['iterations'] / points:.2f} Newton iterations a point")


def stimulus(vdd, period, amplitude, frequency):
    """Input driver with its own mid-supply reference, and the clock, each through 50 Ohm."""
    return f"""* Input driver. Its output common mode comes from its own mid-supply
* reference, and the VCM pin carries the 1 uA that the driver may draw. An ideal
* copy of the VCM pin here stopped mismatch runs with 'timestep too small'.
vcmdrv cm 0 {vdd / 2}
rvcmload vcm 0 {vdd / 2 / 1e-6}
vinp srcp cm dc 0 sin(0 {amplitude / 2} {frequency})
vinn srcn cm dc 0 sin(0 {-amplitude / 2} {frequency})
rsp srcp inp {SOURCE_OHMS}
rsn srcn inn {SOURCE_OHMS}

* clock: falling edge at each sample time nT
vclk clksrc 0 pulse({vdd} 0 0 {CLOCK_EDGE} {CLOCK_EDGE} {period / 2 - CLOCK_EDGE} {period})
rclk clksrc clk {SOURCE_OHMS}

* Output capacitance of the input driver at each pin. Without it the inputs
* are sub-picosecond nodes behind 50 Ohm, and gear integration stopped on them.
* The same capacitance on CLK stopped a run at a clock edge, so CLK has none.
cpinp inp 0 {PIN_FARADS}
cpinn inn 0 {PIN_FARADS}"""


def trim_sources(vdd, trim_code):
    """TRIM0..TRIM2 pins held at a code."""
    return "\n".join(f"vtrim{bit} trim{bit} 0 {vdd if (trim_code >> bit) & 1 else 0}"
                     for bit in range(3))


# DAC3 bits h0..h6 and hb0..hb6 held at count 4, for runs without the stage-2 loop
HELD_DAC3_PINS = " ".join(f"h{i}" for i in range(D2_BITS)) + " " + " ".join(f"hb{i}" for i in range(D2_BITS))


def held_dac3_sources(vdd):
    return "\n".join(f"vh{i} h{i} 0 {vdd if i < 4 else 0}\nvhb{i} hb{i} 0 {0 if i < 4 else vdd}"
                      for i in range(D2_BITS))


def defines(text, name):
    """True when netlist text holds the subcircuit itself, as an extracted layout."""
    pattern = rf"^\.subckt\s+{name}\s"
    return re.search(pattern, text, re.MULTILINE | re.IGNORECASE) is not None


def drawn(netlist, name):
    return defines(Path(netlist).read_text(), name)


def level_includes(names=LEVELS, netlist=None):
    """Include lines of the SPICE levels that the netlist does not bring drawn."""
    text = "" if netlist is None else Path(netlist).read_text()
    kept = [name for name in names if not defines(text, name)]
    return "\n".join(f".include {ROOT / 'spice' / (name + '.spice')}" for name in kept)


def level_text(netlist, name):
    """A level's subcircuit text, drawn or from its SPICE file."""
    if drawn(netlist, name):
        return Path(netlist).read_text()
    return (ROOT / "spice" / f"{name}.spice").read_text()


def read_record(path):
    """Columns of a wrdata file: time and value pairs, one pair per vector."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[0] < 10:
        raise ValueError(f"{path} holds no transient record")
    return data[:, 0], data[:, 1::2]


def codes_at(time_axis, bits, sample_times, vdd):
    """Thermometer counts read from latched bits at the given times."""
    levels = np.stack([np.interp(sample_times, time_axis, bit) for bit in bits.T])
    if np.any((levels > 0.2 * vdd) & (levels < 0.8 * vdd)):
        raise ValueError("a latched bit sits between the rails at a read time")
    return (levels > 0.5 * vdd).sum(axis=0)


def edges(time_axis, wave, level, rising):
    """Times where a waveform crosses a level in one direction."""
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    t0, t1 = time_axis[index], time_axis[index + 1]
    w0, w1 = wave[index], wave[index + 1]
    return t0 + (level - w0) * (t1 - t0) / (w1 - w0)


def stage1_deck(header, netlist, vdd, period, amplitude, frequency, cycles, trim_code,
                output="stage1.txt"):
    """Stage 1 closed loop with its real clock, V1 loaded by Gm2 at mode 0."""
    stop = cycles * period
    return f"""* stage 1 with Gm2 as its load
.include {Path(header).resolve()}
.include {Path(netlist).resolve()}
{level_includes(['s1_core', 'flash1', 'stage1'], netlist)}
{TRANSIENT_OPTIONS}

vdd vdd 0 {vdd}
vmode mode 0 0
{trim_sources(vdd, trim_code)}

{stimulus(vdd, period, amplitude, frequency)}
xclock vdd 0 clk ck ckb clkgen
xbias vdd 0 mode ib_ota ib_gm ib_cmp ib_ref bias
xiref vdd 0 ib_ref iref1 iref3 iref
xvcm vdd 0 vcm vcmo1 vcmo2 vcm
xstage1 vdd 0 inp inn v1p v1n ck ckb d0 d1 d2 trim0 trim1 trim2 mode ib_ota ib_cmp iref1 vcmo1 stage1

* Gm2 with its DAC3 units held, as the V1 load
{held_dac3_sources(vdd)}
xgm vdd 0 v1p v1n v2p v2n xp xn vcmo2 ib_gm mode iref3 gm2
xdac3 vdd xp xn {HELD_DAC3_PINS} iref3 dac3

.save v(clk) v(d0) v(d1) v(d2) v(v1p) v(v1n) v(xstage1.vsp) v(xstage1.vsn) v(inp) v(inn)
.control
tran {period / 10} {stop}
rusage traniter accept rejected
wrdata {output} v(clk) v(d0) v(d1) v(d2) v(v1p) v(v1n) v(xstage1.vsp) v(xstage1.vsn) v(inp) v(inn)
.endc
.end
"""
