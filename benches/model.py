"""Model bench: block runs for the parameters, then the model in Icarus against the whole IP."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import phase
import sweep
import wavefile
from wavefile import WaveError

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
TESTBENCHES = ROOT / "tb"
MODEL = ROOT / "model" / "epiqr_model.sv"

# control points of the comparison, V
POINTS = {"lo": 0.04, "mid": 0.1265, "hi": 0.4}

# parameter file, in the model's order
PARAMETERS = ["k", "v0", "vov", "c1", "c2", "ctot", "a0", "wt", "t_bias", "vd0", "vdac_ratio"]

# control DAC code of the comparison in held mode
CODE = 128

SUM_POINTS = 5

# two windows of one tone must agree this well, or the tone has not settled
SETTLED_DEG = 0.01
SETTLED_GAIN = 1e-4

# the found f90 must read -90 degrees within this
CHECK_DEG = 0.02


class BenchError(Exception):
    pass


# Figures printed by a run: "name = number" lines, as echo writes them. The
# meas lines of ngspice pad the equals sign and are not taken.
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")


def figures(text, where="log"):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise BenchError(f"{where}: not a number in '{line.strip()}'") from None
        if not math.isfinite(value):
            raise BenchError(f"{where}: {match.group(1)} is not finite")
        found[match.group(1)] = value
    return found


def need(found, names, where):
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{where}: no {', '.join(missing)}")
    return [found[name] for name in names]


# decks

CELL_INCLUDE = re.compile(r"^\.include\s+cells/(\w+)\.sp\s*$", re.IGNORECASE)
BENCH_INCLUDE = re.compile(r"^\.include\s+(benches/\S+)\s*$", re.IGNORECASE)
TOKEN = re.compile(r"@([A-Z_]+)@")


# cells that the sign-off netlist brings, drawn and extracted
NETLIST_CELLS = {"core", "bias", "comparator"}


def inline(path):
    """A deck's lines with the project's includes expanded. The cells that the
    sign-off netlist brings are dropped, since a second copy of the core would
    be its schematic; epiqr, the level above them, and the cells not yet drawn
    stay."""
    lines = []
    for line in Path(path).read_text().splitlines():
        cell = CELL_INCLUDE.match(line.strip())
        bench = BENCH_INCLUDE.match(line.strip())
        if cell:
            if cell.group(1) not in NETLIST_CELLS:
                lines.append(f".include {ROOT / 'cells' / (cell.group(1) + '.sp')}")
        elif bench:
            lines.extend(inline(ROOT / bench.group(1)))
        else:
            lines.append(line)
    return lines


def write_deck(folder, name, template, header, netlist, values=None):
    lines = inline(BENCHES / template)
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}", *lines[1:]]) + "\n"
    values = values or {}
    text = TOKEN.sub(lambda match: str(values[match.group(1)]) if match.group(1) in values
                     else match.group(0), text)
    left = TOKEN.search(text)
    if left:
        raise BenchError(f"{template}: no value for {left.group(0)}")
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    return deck


def spiceinit(folder):
    """The kit's start-up file, on one thread."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    kit = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not kit.is_file():
        raise BenchError(f"no {kit}")
    (folder / ".spiceinit").write_text("set num_threads=1\n" + kit.read_text())


def ngspice(folder, deck):
    log = deck.with_suffix(".log")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with open(log, "w") as output:
        completed = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                                   stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text()
    if completed.returncode != 0:
        raise BenchError(f"{log.name}: ngspice exit {completed.returncode}")
    for line in text.splitlines():
        if re.match(r"^\s*error\b", line, re.IGNORECASE) or "error:" in line.lower():
            raise BenchError(f"{log.name}: {line.strip()}")
    return figures(text, log.name)


# parameters from the block runs

def fit_quad(vd, conductance):
    """K and V0 of G = K (Vd - V0), least squares on the relative error."""
    vd = np.asarray(vd, dtype=float)
    conductance = np.asarray(conductance, dtype=float)
    if len(vd) < 2 or len(vd) != len(conductance):
        raise BenchError("quad fit needs at least two points")
    if np.any(conductance <= 0):
        raise BenchError("a quad transfer conductance is not positive")
    weight = 1 / conductance
    matrix = np.column_stack([vd, np.ones_like(vd)]) * weight[:, None]
    (slope, intercept), *_ = np.linalg.lstsq(matrix, conductance * weight, rcond=None)
    if slope <= 0:
        raise BenchError("quad conductance does not rise with the control")
    residual = float(np.max(np.abs((slope * vd + intercept) / conductance - 1)))
    return float(slope), float(-intercept / slope), residual


def summing_node(found):
    """Quad and capacitor figures from the admittances of model_sum."""
    where = "model_sum.log"
    vd, g_in, g_fb, c1, c2, g_self, c_tot = [], [], [], [], [], [], []
    for k in range(SUM_POINTS):
        values = need(found, [f"vd_{k}", f"y_in_g_{k}", f"y_in_c_{k}", f"y_fb_g_{k}",
                              f"y_fb_c_{k}", f"y_self_g_{k}", f"y_self_c_{k}"], where)
        vd.append(values[0])
        # the input quad transfers -G, the feedback quad +G
        g_in.append(-values[1])
        c1.append(values[2])
        g_fb.append(values[3])
        c2.append(values[4])
        g_self.append(values[5])
        c_tot.append(values[6])
    g_in, g_fb = np.array(g_in), np.array(g_fb)
    if np.any(g_in <= 0) or np.any(g_fb <= 0):
        raise BenchError(f"{where}: a quad does not pass a conductance of its designed sign")
    if min(c1 + c2 + c_tot + g_self) <= 0:
        raise BenchError(f"{where}: a capacitance or the self-conductance is not positive")

    k, v0, residual = fit_quad(vd, (g_in + g_fb) / 2)
    g_self = float(np.mean(g_self))
    return {
        "k": k,
        "v0": v0,
        "vov": g_self / (4 * k),
        "c1": float(np.mean(c1)),
        "c2": float(np.mean(c2)),
        "ctot": float(np.mean(c_tot)),
    }, {
        "quad_fit_residual_pct": 100 * residual,
        "quad_mismatch_pct": float(100 * np.max(np.abs(g_in / g_fb - 1))),
        "g_self_us": 1e6 * g_self,
    }


def loaded_ota(found):
    where = "model_ota.log"
    for name in ("in_cm_v", "out_cm_v", "sum_cm_v"):
        if not 0.5 < need(found, [name], where)[0] < 1.3:
            raise BenchError(f"{where}: {name} = {found[name]} V is outside the OTA's output range")
    f0, a0, gbw_10k, gbw_100k, ugf = need(
        found, ["ota_f0_hz", "ota_a0", "ota_gbw_10k_rad_s", "ota_gbw_100k_rad_s", "ota_ugf_hz"], where)
    if f0 > 0.1:
        raise BenchError(f"{where}: the DC gain is read at {f0} Hz")
    return {"a0": a0, "wt": gbw_100k}, {
        "ota_gbw_10k_mhz": gbw_10k / (2e6 * math.pi),
        "ota_ugf_mhz": ugf / 1e6,
    }


def bias_delay(path):
    """Delay of a first-order rise after pd falls: the wave is taken as
    vfinal (1 - exp(-(t - t_bias) / tau)) and t_bias and tau come from its
    last crossings of 50 and 90 percent."""
    wave = wavefile.read(path, ["vin", "vout", "pd"])
    time, vout = wave["time"], wave["vout"]
    release = phase.release_time(time, wave["pd"])
    tail = time >= time[-1] - 0.1 * (time[-1] - release)
    final = float(np.mean(vout[tail]))
    vin = float(np.mean(wave["vin"][tail]))
    if vin == 0 or not 0.5 < final / vin < 1.5:
        raise WaveError(f"{path}: output settles at {final:.4g} V for an input of {vin:.4g} V")
    if np.ptp(vout[tail]) > 0.01 * abs(final):
        raise WaveError(f"{path}: output has not settled by the end of the run")

    after = time > release
    crossing = {}
    for share in (0.5, 0.9):
        rising, falling = wavefile.crossings(time[after], vout[after] / final, share)
        if len(rising) == 0:
            raise WaveError(f"{path}: output never rises through {share:.0%} of its final value")
        crossing[share] = rising[-1]
    tau = (crossing[0.9] - crossing[0.5]) / math.log(5)
    if tau <= 0:
        raise WaveError(f"{path}: output reaches 90% before 50%")
    return crossing[0.5] - release - tau * math.log(2), tau


def write_params(path, params, corner, comments=()):
    lines = [f"# EPIQR model parameters at {corner}, from the model bench on the extracted core",
             *[f"# {comment}" for comment in comments]]
    lines += [f"{name} {params[name]:.9e}" for name in PARAMETERS]
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """A parameter file as the model reads it: each name once, comments allowed."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"{path}: cannot read ({error.strerror or error})") from None
    params = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2 or fields[0] not in PARAMETERS or fields[0] in params:
            raise BenchError(f"{path}:{number}: expected one 'name value' of a parameter: {line}")
        try:
            params[fields[0]] = float(fields[1])
        except ValueError:
            raise BenchError(f"{path}:{number}: not a number: {line}") from None
    missing = [name for name in PARAMETERS if name not in params]
    if missing:
        raise BenchError(f"{path}: no {', '.join(missing)}")
    return params


# the model in Icarus

def icarus(folder, name, sources, arguments, parameters=()):
    folder = Path(folder).resolve()
    binary = folder / f"{name}.vvp"
    compile_command = ["iverilog", "-g2012", "-o", str(binary)]
    for parameter in parameters:
        compile_command += ["-P", parameter]
    compile_command += [str(source) for source in sources]
    log = folder / f"{name}.log"
    completed = subprocess.run(compile_command, capture_output=True, text=True)
    if completed.returncode != 0:
        log.write_text(completed.stdout + completed.stderr)
        raise BenchError(f"{log.name}: iverilog exit {completed.returncode}")
    completed = subprocess.run(["vvp", "-n", str(binary), *arguments], cwd=folder,
                               capture_output=True, text=True)
    log.write_text(completed.stdout + completed.stderr)
    binary.unlink()
    if completed.returncode != 0 or "FATAL" in completed.stdout + completed.stderr:
        message = (completed.stdout + completed.stderr).strip().splitlines()
        raise BenchError(f"{log.name}: vvp exit {completed.returncode}: "
                         f"{message[0] if message else 'no output'}")
    return completed.stdout


TONE_LINE = re.compile(r"^tone (\d+) window (\d) vd (\S+) hertz (\S+) phase_deg (\S+) gain (\S+)$")


def tone_readings(text, count, where="tones"):
    """Phase (degrees) and gain of each tone from the tone bench's output,
    with both windows checked against each other."""
    readings = {}
    for line in text.splitlines():
        match = TONE_LINE.match(line.strip())
        if match:
            readings[(int(match.group(1)), int(match.group(2)))] = (
                float(match.group(5)), float(match.group(6)))
    result = []
    for index in range(count):
        if (index, 0) not in readings or (index, 1) not in readings:
            raise BenchError(f"{where}: no reading of tone {index}")
        (phase0, gain0), (phase1, gain1) = readings[(index, 0)], readings[(index, 1)]
        if not all(math.isfinite(value) for value in (phase0, gain0, phase1, gain1)) or gain1 <= 0:
            raise BenchError(f"{where}: tone {index} reads no finite output")
        if abs(phase1 - phase0) > SETTLED_DEG or abs(gain1 / gain0 - 1) > SETTLED_GAIN:
            raise BenchError(f"{where}: tone {index} has not settled "
                             f"({phase0:.4f} then {phase1:.4f} degrees)")
        result.append((phase1, gain1))
    return result


class Model:
    """Runs tones through the model with one parameter file."""

    def __init__(self, folder, params_path, params):
        self.folder = Path(folder).resolve()
        self.params_path = Path(params_path).resolve()
        self.params = params
        self.runs = 0

    def control(self, vd, code):
        """Vd that the model sees, from the pins or from the DAC's law."""
        if code is None:
            return vd
        return self.params["vd0"] * self.params["vdac_ratio"] ** code

    def settle(self, vd):
        # Only the length of the run comes from the parameters: twelve time
        # constants of the pole, and the two windows check that it was enough.
        conductance = self.params["k"] * (vd - self.params["v0"])
        if conductance <= 0:
            raise BenchError(f"Vd = {vd} V is not above the model's V0")
        return max(12 * self.params["c2"] / conductance, 20e-6)

    def tones(self, tag, vd, frequencies, code=None):
        self.runs += 1
        name = f"tones_{tag}_{self.runs}"
        listing = self.folder / f"{name}.txt"
        field = "" if code is None else f" {code:d}"
        settle = self.settle(self.control(vd, code))
        lines = [f"{vd:.9e} {hertz:.9e} {settle:.9e} {max(1, math.ceil(hertz * 20e-6))}{field}"
                 for hertz in frequencies]
        listing.write_text("\n".join(lines) + "\n")
        text = icarus(self.folder, name, [TESTBENCHES / "model_tones.sv", MODEL],
                      [f"+epiqr_params={self.params_path.resolve()}", f"+tones={listing.name}"],
                      [f"model_tones.TONES={len(frequencies)}"])
        return tone_readings(text, len(frequencies), f"{name}.log")

    def f90(self, tag, vd, guess, code=None):
        """f90 from tones: a grid around the guess, then a fine grid around the
        crossing, each read by interpolation in log frequency."""
        centre = guess
        for _ in range(4):
            grid = [centre * 3 ** (step / 4) for step in range(-4, 5)]
            phases = [reading[0] for reading in self.tones(tag, vd, grid, code)]
            try:
                estimate = crossing(grid, phases)
                break
            except BenchError:
                centre = centre * 9 if min(phases) > -90 else centre / 9
        else:
            raise BenchError(f"model has no 90-degree crossing near {guess:.4g} Hz at Vd = {vd} V")
        grid = [estimate * (1 + 0.01 * step) for step in range(-2, 3)]
        return crossing(grid, [reading[0] for reading in self.tones(tag, vd, grid, code)])

    def gains(self, tag, vd, f90):
        readings = self.tones(tag, vd, [0.1 * f90, f90, 10 * f90])
        if abs(readings[1][0] + 90) > CHECK_DEG:
            raise BenchError(f"model reads {readings[1][0]:.4f} degrees at its f90 {f90:.6g} Hz")
        return [20 * math.log10(reading[1]) for reading in readings]

    def wake_record(self, vd, hertz, amplitude, release, stop):
        path = self.folder / "model_wake.dat"
        icarus(self.folder, "model_wake", [TESTBENCHES / "model_wake.sv", MODEL],
               [f"+epiqr_params={self.params_path.resolve()}", f"+vd={vd}", f"+hertz={hertz}",
                f"+amplitude={amplitude}", f"+release={release}", f"+stop={stop}",
                f"+out={path.name}"])
        return path


def wake_condition(path):
    """Tone and timing of a transistor wake-up record, for the model to repeat:
    the tone's frequency and amplitude at the pins, the pd release and the end."""
    wave = wavefile.read(path, ["vin", "vout", "pd"])
    time, vin = wave["time"], wave["vin"]
    hertz = wavefile.frequency(time, vin)
    release = phase.release_time(time, wave["pd"])
    last = np.array([time[-1] - 1 / hertz])
    if last[0] < time[0]:
        raise WaveError(f"{path}: shorter than one period of vin")
    amplitude = float(abs(wavefile.fundamental(time, vin, hertz, last)[0]))
    if amplitude <= 0:
        raise WaveError(f"{path}: vin carries no tone")
    return {"hertz": hertz, "amplitude": amplitude, "release": release, "stop": float(time[-1])}


def wake_comparison(transistor_path, model_path):
    """Both wake-ups and the model's error on them, as printed figures."""
    transistor = phase.settled_phase(transistor_path)
    modelled = phase.settled_phase(model_path)
    return {
        "wakeup_model_us": modelled["wakeup_us"],
        "wakeup_transistor_us": transistor["wakeup_us"],
        "wakeup_diff_us": modelled["wakeup_us"] - transistor["wakeup_us"],
        "wake_phase_model_deg": modelled["phase_deg"],
        "wake_phase_transistor_deg": transistor["phase_deg"],
    }


def crossing(frequencies, phases):
    """Frequency of the first fall through -90 degrees, as the sweep reads it."""
    try:
        return sweep.f90_of(np.asarray(frequencies, dtype=float), np.asarray(phases, dtype=float))
    except ValueError:
        raise BenchError("no fall through -90 degrees among the tones") from None


def worst(errors):
    """The largest error by size, with its point."""
    tag = max(errors, key=lambda name: abs(errors[name]))
    return tag, abs(errors[tag])


# the bench

def environment():
    values = {}
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(name)
        if not value:
            raise BenchError(f"{name} is not set")
        values[name] = Path(value).resolve()
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not values[name].is_file():
            raise BenchError(f"{name}: no file {values[name]}")
    values["SIGNOFF_DIR"].mkdir(parents=True, exist_ok=True)
    values["corner"] = os.environ.get("SIGNOFF_CORNER", "unknown")
    return values


def run():
    env = environment()
    folder, header, netlist = env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    spiceinit(folder)
    printed = {}

    # transistors: the whole IP in AC
    deck = write_deck(folder, "transistor_ac", "ac.sp", header, netlist)
    found = ngspice(folder, deck)
    f90_transistor = dict(zip(POINTS, need(found, [f"f90_{tag}_khz" for tag in POINTS], deck.name)))
    f90_transistor = {tag: 1e3 * value for tag, value in f90_transistor.items()}

    # block runs, the OTA first for the common modes at which the quads sit
    deck = write_deck(folder, "model_ota", "model_ota.sp", header, netlist)
    found_ota = ngspice(folder, deck)
    ota, ota_extra = loaded_ota(found_ota)
    levels = dict(zip(["IN_CM", "OUT_CM", "SUM_CM"],
                      need(found_ota, ["in_cm_v", "out_cm_v", "sum_cm_v"], deck.name)))
    deck = write_deck(folder, "model_sum", "model_sum.sp", header, netlist,
                      {name: f"{value:.6f}" for name, value in levels.items()})
    params, extra = summing_node(ngspice(folder, deck))
    params.update(ota)
    extra.update(ota_extra)
    extra["out_cm_v"] = levels["OUT_CM"]
    deck = write_deck(folder, "model_bias", "model_bias.sp", header, netlist)
    ngspice(folder, deck)
    t_bias, tau = bias_delay(folder / "bias.dat")
    if t_bias < 0:
        raise BenchError(f"bias.dat: the output rises {-t_bias * 1e6:.3f} us before the release "
                         "would allow")
    params["t_bias"] = t_bias
    extra["bias_tau_us"] = tau * 1e6
    deck = write_deck(folder, "model_vdac", "model_vdac.sp", header, netlist)
    low, high = need(ngspice(folder, deck), ["vd_low_mv", "vd_high_mv"], deck.name)
    if not 0 < low < high:
        raise BenchError(f"{deck.name}: Vd is {low} mV at code 0 and {high} mV at code 255")
    params["vd0"] = low / 1e3
    params["vdac_ratio"] = (high / low) ** (1 / 255)

    params_path = folder / "params.txt"
    write_params(params_path, params, env["corner"], [
        "k v0 vov c1 c2 ctot: model_sum.sp, summing-node admittances at Vd = 40 to 400 mV,",
        "  pins held at the common modes of model_ota",
        "a0 wt: model_ota.sp, OTA gain in the closed loop at Vd = 40 mV (wt at 100 kHz)",
        "t_bias: model_bias.sp, DC input through the pd release at Vd = 400 mV",
        "vd0 vdac_ratio: model_vdac.sp, Vd of the whole IP in held mode at codes 0 and 255"])

    # the model against the transistors
    model = Model(folder, params_path, params)
    errors = {}
    for tag, vd in POINTS.items():
        f90 = model.f90(tag, vd, f90_transistor[tag])
        errors[tag] = 100 * (f90 / f90_transistor[tag] - 1)
        gains = model.gains(tag, vd, f90)
        printed[f"f90_model_{tag}_khz"] = f90 / 1e3
        printed[f"f90_transistor_{tag}_khz"] = f90_transistor[tag] / 1e3
        printed[f"f90_err_{tag}_pct"] = errors[tag]
        for name, gain in zip(("0p1f90", "1f90", "10f90"), gains):
            printed[f"gain_model_{tag}_{name}_db"] = gain
        for name in ("0p1f90", "1f90", "10f90"):
            printed[f"gain_transistor_{tag}_{name}_db"] = need(
                found, [f"gain_{tag}_{name}_db"], "transistor_ac.log")[0]
    printed["f90_err_pct"] = worst(errors)[1]

    # the control DAC's code in held mode, against the whole IP driven by its DAC
    deck = write_deck(folder, "transistor_code", "model_code.sp", header, netlist, {"CODE": CODE})
    f90_code = 1e3 * need(ngspice(folder, deck), ["f90_code_khz"], deck.name)[0]
    f90 = model.f90("code", 0.0, f90_code, CODE)
    printed["f90_model_code_khz"] = f90 / 1e3
    printed["f90_transistor_code_khz"] = f90_code / 1e3
    printed["f90_err_code_pct"] = abs(100 * (f90 / f90_code - 1))

    # Wake-up at the tran row's condition, where it lies well above the
    # reading's floor of half a period. The row's own deck finds Vd for f90 =
    # 20 kHz and releases pd during the tone, and the model repeats the tone,
    # the release and the run length at that Vd.
    deck = write_deck(folder, "transistor_tran", "tran.sp", header, netlist)
    found_tran = ngspice(folder, deck)
    vd_tran, f90_set = need(found_tran, ["vd_20k_mv", "f90_set_khz"], deck.name)
    condition = wake_condition(folder / "tran.dat")
    record = model.wake_record(vd_tran / 1e3, condition["hertz"], condition["amplitude"],
                               condition["release"], condition["stop"])
    printed.update(wake_comparison(folder / "tran.dat", record))
    printed["wake_vd_mv"] = vd_tran
    printed["wake_f90_transistor_khz"] = f90_set

    # the parameters, in readable units
    printed.update({
        "k_ua_v2": params["k"] * 1e6,
        "v0_mv": params["v0"] * 1e3,
        "vov_v": params["vov"],
        "c1_pf": params["c1"] * 1e12,
        "c2_pf": params["c2"] * 1e12,
        "ctot_pf": params["ctot"] * 1e12,
        "a0_db": 20 * math.log10(params["a0"]),
        "ft_mhz": params["wt"] / (2e6 * math.pi),
        "t_bias_us": params["t_bias"] * 1e6,
        "vd0_mv": params["vd0"] * 1e3,
        "vdac_ratio": params["vdac_ratio"],
    })
    printed.update(extra)
    return printed


def report(bench, run_bench):
    """Runs a command bench and prints its figures, or its error and exit 1."""
    try:
        printed = run_bench()
        for name, value in printed.items():
            if not math.isfinite(value):
                raise BenchError(f"{name} is not a finite number")
    except (BenchError, WaveError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")


def main():
    report("model", run)


if __name__ == "__main__":
    main()
