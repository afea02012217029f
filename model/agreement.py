#!/usr/bin/env python3
"""Cutoff of the real-number model, from block parameters at one corner, against the transistors."""

import cmath
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = [ROOT / "model" / "wavefilter.sv", ROOT / "model" / "measure_tb.sv"]
STEP = 2.0e-10
PASSBAND = 10e3
STOPBAND = 2e6
HALF_POWER_DB = -3.0103
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")
HARMONIC = re.compile(r"^harmonic (\d+) = (\S+) (\S+)$")
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


class BenchError(Exception):
    pass


# parsing

def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise BenchError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def parse_figures(text, names):
    """Returns the named 'name = value' figures of a log; each must appear and be a number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise BenchError(f"figure {match.group(1)} is not a number: {match.group(2)!r}")
            if not math.isfinite(value):
                raise BenchError(f"figure {match.group(1)} is not finite: {match.group(2)!r}")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("missing figures: " + ", ".join(missing))
    return found


def parse_harmonics(text, count):
    """Returns [(amplitude, phase)] for harmonics 1 to count of a measure_tb run."""
    harmonics = {}
    for line in text.splitlines():
        match = HARMONIC.match(line.strip())
        if match:
            try:
                harmonics[int(match.group(1))] = (float(match.group(2)), float(match.group(3)))
            except ValueError:
                raise BenchError(f"garbled harmonic line: {line!r}")
    if sorted(harmonics) != list(range(1, count + 1)):
        raise BenchError(f"expected harmonics 1 to {count}, got {sorted(harmonics)}")
    return [harmonics[k] for k in range(1, count + 1)]


def instance_parameters(line):
    return {key.lower(): value for key, value in re.findall(r"(\w+)=(\S+)", line)}


def read_geometry(spice_dir):
    """Port resistor and MIM geometries of the wave equivalents, as (w, l) in metres."""
    texts = {}
    for name in ["wave_sub", "wave_l1", "wave_c1", "wave_l2", "wave_c2"]:
        path = Path(spice_dir) / f"{name}.spice"
        if not path.is_file():
            raise BenchError(f"missing netlist {path}")
        texts[name] = [line.split(";")[0] for line in path.read_text().splitlines()
                       if line.strip() and not line.startswith("*")]

    resistors = set()
    for lines in texts.values():
        for line in lines:
            words = line.split()
            if "rppd" in words:
                parameters = instance_parameters(line)
                resistors.add((spice_number(parameters["w"]), spice_number(parameters["l"])))
    if len(resistors) != 1:
        raise BenchError(f"expected one port resistor geometry, found {sorted(resistors)}")

    def mim(name, instance):
        for line in texts[name]:
            words = line.split()
            if words and words[0].lower() == instance and "cap_cmim" in words:
                parameters = instance_parameters(line)
                return (spice_number(parameters["w"]), spice_number(parameters["l"]))
        raise BenchError(f"no cap_cmim {instance} in {name}")

    def lis_side(name):
        for line in texts[name]:
            words = line.split()
            if "wave_lis" in words:
                side = spice_number(instance_parameters(line)["side"])
                return (side, side)
        raise BenchError(f"no wave_lis in {name}")

    geometry = {
        "port": resistors.pop(),
        "cd_l1": mim("wave_l1", "xcd"),
        "cd_c1": lis_side("wave_c1"),
        "cd_l2": lis_side("wave_l2"),
        "cd_c2": lis_side("wave_c2"),
        "dom": mim("wave_l1", "xcdom"),
    }
    if mim("wave_l2", "xcdom") != geometry["dom"]:
        raise BenchError("the two loops' dominant-pole MIMs differ")
    if geometry["cd_l1"] != geometry["cd_c2"] or geometry["cd_c1"] != geometry["cd_l2"]:
        raise BenchError("the stage deck has one LIS for L1 and C2 and one for C1 and L2")
    return geometry


def third_order(x_minus_small, x_plus_small, x_minus_large, x_plus_large, small):
    """k3 of x = g (u - k3 u^3) from odd parts at u = small and u = 2 small."""
    odd_small = (x_plus_small - x_minus_small) / 2
    odd_large = (x_plus_large - x_minus_large) / 2
    ratio = odd_large / odd_small
    return (2 - ratio) / ((8 - ratio) * small ** 2)


def time_constants(gain, magnitude, phase, frequency):
    """Sum and product of a stage's time constants, 1/H = 1 + s sum + s^2 product, from its
    response at frequency against its gain."""
    inverse = 1 / (magnitude / gain * cmath.exp(1j * phase))
    omega = 2 * math.pi * frequency
    return inverse.imag / omega, (1 - inverse.real) / omega ** 2


def two_poles(total, product):
    """The larger and smaller real pole with that sum and product. Complex poles become two
    equal poles, which keep the sum and come closest to the product; a product at or below
    zero leaves one pole. A stage that leads its input has no such poles and stops the bench."""
    if total <= 0:
        raise BenchError(f"a stage leads its input (sum of time constants {total:.3g} s)")
    if product <= 0:
        return total, 0.0
    discriminant = total * total - 4 * product
    if discriminant < 0:
        return total / 2, total / 2
    root = math.sqrt(discriminant)
    return (total + root) / 2, (total - root) / 2


# simulations

def write_spiceinit(run_dir):
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in OSDI:
        if not (pdk / name).is_file():
            raise BenchError(f"missing {pdk / name}")
        lines.append(f"osdi {pdk / name}")
    (Path(run_dir) / ".spiceinit").write_text("\n".join(lines) + "\n")


def subcircuits(text):
    return {line.split()[1].lower() for line in text.splitlines() if line.lower().startswith(".subckt ")}


def expand(text, netlist_cells, seen=None):
    """Inlines the project's own includes with $ROOT resolved, leaving out subcircuits that the
    signoff netlist already holds (the drawn L1 comes from its extraction)."""
    seen = set() if seen is None else seen
    lines = []
    skipping = False
    for line in text.splitlines():
        if line.lower().startswith(".include $root/"):
            path = ROOT / line.split("/", 1)[1].strip()
            if path in seen:
                continue
            seen.add(path)
            if not path.is_file():
                raise BenchError(f"missing include {path}")
            lines.append(expand(path.read_text(), netlist_cells, seen))
            continue
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1].lower() in netlist_cells:
            skipping = True
        if not skipping:
            lines.append(line.replace("$ROOT", str(ROOT)))
        if words and words[0].lower() == ".ends" and skipping:
            skipping = False
    return "\n".join(lines)


def run_deck(run_dir, name, text, names, minutes=20):
    deck = Path(run_dir) / f"{name}.sp"
    deck.write_text(text)
    start = time.time()
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, capture_output=True,
                                text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran past {minutes} minutes")
    log = result.stdout + result.stderr
    (Path(run_dir) / f"{name}.log").write_text(log)
    print(f"{name}_minutes = {(time.time() - start) / 60:.2f}")
    if result.returncode != 0 or re.search(r"^Error|simulation\(s\) aborted|Timestep too small", log,
                                             re.MULTILINE | re.IGNORECASE):
        raise BenchError(f"{name}: ngspice failed, see {deck.with_suffix('.log')}")
    return parse_figures(log, names)


def bench_deck(template, header, netlist, params=""):
    netlist_text = Path(netlist).read_text()
    text = Path(template).read_text()
    title, body = text.split("\n", 1)
    body = body.replace("$SIGNOFF_HEADER", str(header)).replace("$SIGNOFF_NETLIST", str(netlist))
    return title + "\n" + params + expand(body, subcircuits(netlist_text)) + "\n"


def device_deck(header, geometry):
    lines = ["model devices: port resistor and MIMs at the corner, each at mid-rail",
             f".include {header}", "vmid vmid 0 {vdd/2}"]
    names = []
    for name, (width, length) in geometry.items():
        lines += [f"v{name} {name} 0 dc {{vdd/2}} ac 1", f"v{name}_i {name} {name}_t 0"]
        if name == "port":
            lines.append(f"x{name} {name}_t vmid 0 rppd w={width:.6g} l={length:.6g}")
        else:
            lines.append(f"x{name} {name}_t vmid cap_cmim w={width:.6g} l={length:.6g}")
        names.append(name)
    lines += [".control", "ac lin 1 1meg 1meg"]
    for name in names:
        if name == "port":
            lines += ["let r_port = 1/real(i(vport_i))", "echo \"r_port = $&r_port\""]
        else:
            lines += [f"let c_{name} = imag(i(v{name}_i))/(2*pi*1e6)", f"echo \"c_{name} = $&c_{name}\""]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", ["r_port"] + [f"c_{name}" for name in names if name != "port"]


STAGES = ["lis_s", "lis_l", "sub", "inv", "invd", "buf"]
STAGE_FIGURES = (["ok_delay_us", "tail_half_us", "tail_ninety_us", "cin_ff", "cfollower_ff", "follower_shift",
                  "x_sub_m100", "x_sub_m50", "x_sub_p50", "x_sub_p100"]
                 + [f"{kind}_{stage}" for stage in STAGES for kind in ("g", "m1m", "ph1m")])


def model_parameters(devices, stages):
    """The model's parameters from the device and stage decks' figures."""
    r = devices["r_port"]
    poles = {stage: two_poles(*time_constants(stages[f"g_{stage}"], stages[f"m1m_{stage}"],
                                              stages[f"ph1m_{stage}"], 1e6))
             for stage in STAGES}
    return {
        "G_LIS": stages["g_lis_s"],
        "G_SUB": stages["g_sub"],
        "G_INV": stages["g_inv"],
        "K3": third_order(stages["x_sub_m50"], stages["x_sub_p50"], stages["x_sub_m100"], stages["x_sub_p100"], 0.05),
        "R_PORT": r,
        "CD_L1": devices["c_cd_l1"],
        "CD_C1": devices["c_cd_c1"],
        "CD_L2": devices["c_cd_l2"],
        "CD_C2": devices["c_cd_c2"],
        "C_DOM": devices["c_dom"],
        "NODE_LIS_L1": poles["lis_s"][0] - r * devices["c_cd_l1"],
        "EXCESS_LIS_L1": poles["lis_s"][1],
        "NODE_LIS_C1": poles["lis_l"][0] - r * devices["c_cd_c1"],
        "EXCESS_LIS_C1": poles["lis_l"][1],
        "NODE_SUB": poles["sub"][0],
        "EXCESS_SUB": poles["sub"][1],
        "NODE_INV": poles["inv"][0],
        "EXCESS_INV": poles["inv"][1],
        "NODE_INV_DOM": poles["invd"][0] - r * devices["c_dom"],
        "EXCESS_INV_DOM": poles["invd"][1],
        "C_INPUT": stages["cin_ff"] * 1e-15,
        "C_FOLLOWER": stages["cfollower_ff"] * 1e-15,
        "G_FOLLOWER": stages["g_buf"],
        "TAU_FOLLOWER": sum(poles["buf"]),
        "SHIFT_FOLLOWER": stages["follower_shift"],
    }


# the model in Icarus

def compile_model(build_dir, parameters, step=STEP):
    image = Path(build_dir) / "measure.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-s", "measure_tb", "-o", str(image),
               "-P", f"measure_tb.STEP={step!r}"]
    for name, value in parameters.items():
        command += ["-P", f"measure_tb.{name}={value!r}"]
    result = subprocess.run(command + [str(source) for source in MODEL_SOURCES], capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("iverilog failed:\n" + result.stdout + result.stderr)
    return image


def run_model(image, frequency, amplitude, cycles, harmonics=1, settle=10e-6, decimate=1):
    command = ["vvp", "-n", str(image), f"+frequency={frequency!r}", f"+amplitude={amplitude!r}",
               f"+settle={settle!r}", f"+cycles={cycles}", f"+harmonics={harmonics}", f"+decimate={decimate}"]
    result = subprocess.run(command, capture_output=True, text=True, timeout=1800)
    if result.returncode != 0:
        raise BenchError("vvp failed:\n" + result.stdout + result.stderr)
    return parse_harmonics(result.stdout, harmonics)


def model_gain(image, frequency, amplitude=0.01):
    cycles = max(1, min(20, int(math.ceil(frequency * 10e-6))))
    return run_model(image, frequency, amplitude, cycles)[0][0] / amplitude


def find_cutoff(gain_db, low, high, tolerance=1e-4):
    """Frequency where gain_db(f) = -3.0103, by Illinois regula falsi on log f, to a relative tolerance."""
    x_low, x_high = math.log(low), math.log(high)
    e_low, e_high = gain_db(low) - HALF_POWER_DB, gain_db(high) - HALF_POWER_DB
    if e_low <= 0 or e_high >= 0:
        raise BenchError(f"cutoff not bracketed by {low:g} and {high:g} Hz")
    side = 0
    for _ in range(60):
        x = (x_low * e_high - x_high * e_low) / (e_high - e_low)
        error = gain_db(math.exp(x)) - HALF_POWER_DB
        if abs(error) < 1e-5:
            return math.exp(x)
        if error > 0:
            x_low, e_low = x, error
            if side == 1:
                e_high /= 2
            side = 1
        else:
            x_high, e_high = x, error
            if side == -1:
                e_low /= 2
            side = -1
        if x_high - x_low < tolerance / 10:
            return math.exp(x)
    raise BenchError("cutoff search did not converge")


def main():
    sys.stdout.reconfigure(line_buffering=True)
    for name in ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"]:
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set; run this through signoff")
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    run_dir.mkdir(parents=True, exist_ok=True)
    write_spiceinit(run_dir)

    # port resistor and MIMs at the corner
    geometry = read_geometry(ROOT / "spice")
    text, names = device_deck(header, geometry)
    devices = run_deck(run_dir, "devices", text, names)

    # stages on the servo's bias
    params = (f".param side_l1={geometry['cd_l1'][0]:.6g} side_c1={geometry['cd_c1'][0]:.6g} "
              f"dom_w={geometry['dom'][0]:.6g} dom_l={geometry['dom'][1]:.6g}\n")
    stages = run_deck(run_dir, "stages", bench_deck(ROOT / "model" / "stages.sp", header, netlist, params),
                      STAGE_FIGURES)
    parameters = model_parameters(devices, stages)
    for name, value in parameters.items():
        print(f"model_{name.lower()} = {value:.6e}")
    for name in ["ok_delay_us", "tail_half_us", "tail_ninety_us"]:
        print(f"stage_{name} = {stages[name]:.4f}")

    # the model's response
    image = compile_model(run_dir, parameters)
    reference = model_gain(image, PASSBAND)
    gain_db = lambda frequency: 20 * math.log10(model_gain(image, frequency) / reference)
    model_fc = find_cutoff(gain_db, 200e3, 1.2e6)
    model_attenuation = -gain_db(STOPBAND)
    print(f"model_f3db_khz = {model_fc / 1e3:.3f}")
    print(f"model_atten_2mhz_db = {model_attenuation:.3f}")
    print(f"model_gain_db = {20 * math.log10(reference):.4f}")

    # the transistors at the same corner
    transistor = run_deck(run_dir, "filter_ac", bench_deck(ROOT / "model" / "filter_ac.sp", header, netlist),
                          ["transistor_f3db_khz", "transistor_gain_db", "transistor_g_sub", "transistor_g_lis"],
                          minutes=25)
    fc = transistor["transistor_f3db_khz"]
    print(f"transistor_f3db_khz = {fc:.3f}")
    for name in ["transistor_gain_db", "transistor_g_sub", "transistor_g_lis"]:
        print(f"{name} = {transistor[name]:.5f}")
    print(f"fc_err_pct = {100 * abs(model_fc / 1e3 - fc) / fc:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
