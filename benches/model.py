"""Model bench: block simulations of the driver, the Verilog-A model's parameters,
and the model against the transistors on 2 Vpp bandwidth and HD2 at 2 MHz."""

import argparse
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import post  # noqa: E402
from measure import model_fit  # noqa: E402

DECKS = ROOT / "benches" / "model"
F0 = 2e6

# AC amplitude of each input in the transconductor block
GM_DRIVE = 0.5

# the DAC's source resistance, each side
DAC_SOURCE = 500.0

# the element's nominal load
RLOAD = 1000.0
CLOAD = 20e-12

# node X amplitudes of the large-signal records; the last is that of 2 Vpp on OUT
X_SWINGS = (0.1, 0.3, 0.6, 0.9, 1.15)
DRIVE_STOP = 14e-6
DRIVE_CYCLES = 4

# the same interpreter settings as the sign-off decks
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

INCLUDE = re.compile(r"^\.include\s+\$ROOT/(\S+)\s*$", re.IGNORECASE | re.MULTILINE)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"error: {name} is not set")
    return value


def expand(text):
    """Inline every .include of a project file, so ngspice needs no $ROOT."""
    def inline(match):
        path = ROOT / match.group(1)
        if not path.is_file():
            raise SystemExit(f"error: {path.relative_to(ROOT)} is missing")
        return expand(path.read_text())
    return INCLUDE.sub(inline, text)


def write_deck(folder, name, template, tokens):
    text = expand(template.read_text())
    for key, value in tokens.items():
        text = text.replace(f"@{key}@", str(value))
    leftover = re.findall(r"@[A-Z0-9_]+@", text)
    if leftover:
        raise SystemExit(f"error: {template.name} keeps {', '.join(sorted(set(leftover)))}")
    path = folder / name
    path.write_text(text)
    return path


def run_deck(folder, deck):
    log = deck.with_suffix(".log")
    with open(log, "w") as output:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text()
    failed = status != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE)
    if failed:
        tail = "\n".join(text.splitlines()[-15:])
        raise SystemExit(f"error: {deck.name} failed (exit {status}), see {log}\n{tail}")
    return text


def echoed(text, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.MULTILINE)
    if not found:
        raise SystemExit(f"error: no '{name} = ' line in the log")
    return float(found[-1])


def read_columns(path, columns):
    """Whitespace columns of a wrdata file written without vector names."""
    if not path.is_file():
        raise SystemExit(f"error: {path.name} is missing")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != columns:
        raise SystemExit(f"error: {path.name} holds {data.shape[1]} columns, expected {columns}")
    return data


def sweep_f3db(folder):
    frequencies, gains = post.bandwidth_points(folder)
    return measure.f3db_hz(frequencies, gains)


def transconductor(folder, tokens):
    run_deck(folder, write_deck(folder, "gm.sp", DECKS / "gm.sp", tokens))
    diff = read_columns(folder / "gm_ac_diff.txt", 5)
    common = read_columns(folder / "gm_ac_cm.txt", 3)
    freqs = diff[:, 0]
    # ngspice counts source current into its positive node, so the output is -i(va)
    current = -(diff[:, 1] + 1j * diff[:, 2])
    gm, tau_gm = model_fit.transconductance(freqs, current)
    cin, cdiff = model_fit.input_capacitance(freqs, diff[:, 3] + 1j * diff[:, 4],
                                             common[:, 1] + 1j * common[:, 2], GM_DRIVE)
    curve = read_columns(folder / "gm_dc.txt", 2)
    imax = model_fit.output_limit(curve[:, 0], curve[:, 1], gm)
    return {"gm": gm, "tau_gm": tau_gm, "cin": cin, "cdiff": cdiff, "imax": imax}


def network(folder, tokens):
    log = run_deck(folder, write_deck(folder, "network.sp", DECKS / "network.sp", tokens))
    r1 = echoed(log, "r1_ohm")
    r2 = echoed(log, "r2_ohm")
    beta = read_columns(folder / "network_beta.txt", 3)
    forward = read_columns(folder / "network_forward.txt", 3)
    if not np.array_equal(beta[:, 0], forward[:, 0]):
        raise SystemExit("error: the two network sweeps differ in frequency")
    cf, cbody, stray = model_fit.feedback_network(beta[:, 0], beta[:, 1] + 1j * beta[:, 2],
                                                  forward[:, 1] + 1j * forward[:, 2], r1, r2, DAC_SOURCE)
    return {"r1": r1, "r2": r2, "cf": cf, "cbody": cbody, "stray": stray}


def core(folder, tokens):
    run_deck(folder, write_deck(folder, "core_ac.sp", DECKS / "core_ac.sp", tokens))
    data = read_columns(folder / "core_ac.txt", 5)
    freqs = data[:, 0]
    x = data[:, 1] + 1j * data[:, 2]
    out = data[:, 3] + 1j * data[:, 4]
    rx, cx, tau_mirror = model_fit.node_x(freqs, x)
    g0, ro = model_fit.follower(freqs, out / x, RLOAD, CLOAD)

    # drives sized for each X amplitude from the small-signal fit
    omega = 2 * np.pi * F0
    impedance = abs(rx / (1 + 1j * omega * rx * cx) / (1 + 1j * omega * tau_mirror))
    drives = [swing / impedance for swing in X_SWINGS]
    tokens = dict(tokens, DRIVES=" ".join(f"{drive:.6e}" for drive in drives), TSTOP=f"{DRIVE_STOP:.3e}")
    log = run_deck(folder, write_deck(folder, "core_drive.sp", DECKS / "core_drive.sp", tokens))
    if echoed(log, "drives") != len(drives):
        raise SystemExit("error: core_drive.sp did not run every drive")

    divider = model_fit.load_divider(F0, ro, RLOAD, CLOAD)
    amplitudes, gains = [], []
    for index in range(len(drives)):
        record = measure.read_wrdata(folder / f"core_tran_{index}", ["time", "v(xmid)", "v(out)", "v(vref)"])
        time, x, out = record["time"], record["v(xmid)"], record["v(out)"] - record["v(vref)"]
        x1 = model_fit.phasor(time, x, F0, 1, DRIVE_CYCLES)
        amplitudes.append(abs(x1))
        gains.append(abs(model_fit.phasor(time, out, F0, 1, DRIVE_CYCLES) / divider) / abs(x1))

    g1, vd = model_fit.follower_gain_curve(amplitudes, gains, g0)

    # the asymmetries from the largest record, that of 2 Vpp on OUT: node X's own
    # second harmonic gives dcx, and the follower model, driven by the recorded X,
    # is fitted to the rest of the harmonic on OUT
    x2 = model_fit.phasor(time, x, F0, 2, DRIVE_CYCLES)
    dcx = model_fit.capacitance_asymmetry(model_fit.second_harmonic_ratio(x1, x2), cx)
    window = time >= time[-1] - (DRIVE_CYCLES + 1) / F0
    dg, dro = model_fit.follower_asymmetry(time[window], x[window], out[window], F0, DRIVE_CYCLES,
                                           g0, g1, vd, ro, RLOAD, CLOAD)
    hd2_x = 20 * math.log10(abs(x2) / abs(x1))
    return ({"rx": rx, "cx": cx, "dcx": dcx, "tau_mirror": tau_mirror,
             "g0": g0, "g1": g1, "vd": vd, "dg": dg, "ro": ro, "dro": dro},
            {"open_loop_hd2_x_dbc": hd2_x, "df_gain_small": gains[0], "df_gain_2vpp": gains[-1]})


def model_card(path, parameters):
    names = ("r1", "r2", "cf", "cbody", "cin", "cdiff", "gm", "imax", "tau_gm", "tau_mirror",
             "rx", "cx", "dcx", "g0", "g1", "vd", "dg", "ro", "dro")
    fields = " ".join(f"{name}={parameters[name]:.6g}" for name in names)
    path.write_text(f"* written by benches/model.py\n.model sievra_model sievra_driver {fields}\n")


def transistor_runs(folder, tokens):
    """The extracted driver's own 2 Vpp sweep and 2 MHz burst, as the bandwidth and hd2 benches run them."""
    header = tokens["HEADER"]
    netlist = tokens["NETLIST"]
    runs = {}
    for name, deck in (("sweep", "bandwidth.sp"), ("burst", "hd2.sp")):
        work = folder / f"core_{name}"
        work.mkdir(exist_ok=True)
        (work / ".spiceinit").write_text(SPICEINIT)
        title, _, body = (ROOT / "benches" / deck).read_text().partition("\n")
        text = (f"{title}\n.include {header}\n.include {netlist}\n"
                f".param rload={RLOAD:g} cload={CLOAD:g}\n{expand(body)}")
        path = work / deck
        path.write_text(text)
        runs[name] = (work, run_deck(work, path))
    f3db = sweep_f3db(runs["sweep"][0])
    hd2 = post.burst_hd2(runs["burst"][0] / "hd2.txt")
    return f3db, hd2


def model_driver(osdi, card, inverted=False):
    """Deck lines that place the Verilog-A model as the driver, its inputs
    exchanged when inverted, as the exchange switches do ahead of R1."""
    inputs = "INN INP" if inverted else "INP INN"
    return (f".control\npre_osdi {osdi}\n.endc\n.include {card}\n"
            f"NDUT {inputs} VREF OUT sievra_model")


def model_runs(folder, tokens):
    sweep = folder / "model_sweep"
    sweep.mkdir(exist_ok=True)
    (sweep / ".spiceinit").write_text(SPICEINIT)
    run_deck(sweep, write_deck(sweep, "sweep.sp", DECKS / "sweep.sp", tokens))
    f3db = sweep_f3db(sweep)

    burst = folder / "model_burst"
    burst.mkdir(exist_ok=True)
    (burst / ".spiceinit").write_text(SPICEINIT)
    burst_tokens = dict(tokens, STIMULUS=ROOT / "tests" / "cases" / "burst_2mhz.inc",
                        DELAY="2u", STOP="10u", STEP="1n", AMP="0.2", PASSES="6")
    run_deck(burst, write_deck(burst, "burst.sp", DECKS / "burst.sp", burst_tokens))
    return f3db, post.burst_hd2(burst / "burst.txt")


def compile_model(folder):
    source = ROOT / "model" / "sievra.va"
    target = folder / "sievra.osdi"
    if shutil.which("openvaf") is None:
        raise SystemExit("error: openvaf is not installed")
    status = subprocess.run(["openvaf", str(source), "-o", str(target)], capture_output=True, text=True)
    if status.returncode != 0 or not target.is_file():
        raise SystemExit(f"error: openvaf failed on {source.name}\n{status.stdout}{status.stderr}")
    return target


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args()
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    tokens = {"HEADER": environment("SIGNOFF_HEADER"), "NETLIST": environment("SIGNOFF_NETLIST"),
              "VDD": environment("SIGNOFF_VDD"), "VDDH": environment("SIGNOFF_VDDH"),
              "RLOAD": f"{RLOAD:g}", "CLOAD": f"{CLOAD:g}", "F0": f"{F0:g}"}
    (folder / ".spiceinit").write_text(SPICEINIT)

    parameters = {}
    parameters.update(transconductor(folder, tokens))
    feedback = network(folder, tokens)
    parameters.update(r1=feedback["r1"], r2=feedback["r2"], cf=feedback["cf"], cbody=feedback["cbody"])
    parameters["cin"] += feedback["stray"]
    node, extra = core(folder, tokens)
    parameters.update(node)

    card = folder / "sievra_model.lib"
    model_card(card, parameters)
    tokens["DRIVER"] = model_driver(compile_model(folder), card)
    model_f3db, model_hd2 = model_runs(folder, tokens)
    core_f3db, core_hd2 = transistor_runs(folder, tokens)

    figures = {
        "gm_ms": parameters["gm"] * 1e3,
        "tau_gm_ns": parameters["tau_gm"] * 1e9,
        "imax_ua": parameters["imax"] * 1e6,
        "cin_ff": parameters["cin"] * 1e15,
        "cdiff_ff": parameters["cdiff"] * 1e15,
        "r1_kohm": parameters["r1"] / 1e3,
        "r2_kohm": parameters["r2"] / 1e3,
        "cf_ff": parameters["cf"] * 1e15,
        "r2_body_ff": parameters["cbody"] * parameters["r2"] * 1e15,
        "tau_mirror_ns": parameters["tau_mirror"] * 1e9,
        "rx_kohm": parameters["rx"] / 1e3,
        "cx_ff": parameters["cx"] * 1e15,
        "dcx_ff": parameters["dcx"] * 1e15,
        "follower_g0": parameters["g0"],
        "follower_g1": parameters["g1"],
        "follower_vd_v": parameters["vd"],
        "follower_dg": parameters["dg"],
        "follower_ro_ohm": parameters["ro"],
        "follower_dro": parameters["dro"],
        "df_gain_small": extra["df_gain_small"],
        "df_gain_2vpp": extra["df_gain_2vpp"],
        "open_loop_hd2_x_dbc": extra["open_loop_hd2_x_dbc"],
        "model_f3db_mhz": model_f3db / 1e6,
        "core_f3db_mhz": core_f3db / 1e6,
        "model_hd2_dbc": model_hd2,
        "core_hd2_dbc": core_hd2,
        "bw_error_pct": 100 * abs(model_f3db - core_f3db) / core_f3db,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    main()
