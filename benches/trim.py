"""Trim search: the servo's successive approximation over the vdac code, run on the whole IP."""

import threading
from concurrent.futures import ThreadPoolExecutor

import crossings
import model
from model import BenchError

TONES = {"10k": 10e3, "20k": 20e3, "40k": 40e3}
BITS = 8
TOP_CODE = (1 << BITS) - 1
TARGET_DEG = 90.0

# bits 7 to 2 from the AC phase, bits 1 and 0 from zero crossings
AC_BITS = 6

# The tone starts at the operating point of the code. Near lock the all-pass
# transient decays by about exp(-2 pi) a period, and the first whole period
# still reads about 0.013 degrees low at tt. 4.3 periods hold three whole
# periods with their output crossings, and the reader compares the last two.
PERIODS = 4.3

# 250 steps a period read within 0.003 degrees of 2000 steps
STEPS_PER_PERIOD = 250

# tracking may walk this far past the search before it must have crossed 90 degrees
TRACK_LIMIT = 8

PROCESSES = 2

# The vdac's law, Vd = 35 mV * 12^(code / 255). Each transient checks that its
# code and mode reached the lines, since ngspice ignores an alterparam of an
# unknown name. The tolerance catches a wrong mode or code, not the vdac's error.
VD_LOW = 35e-3
VD_RATIO = 12.0
VD_TOLERANCE = 0.1
MIN_SWING = 0.5

# ngspice goes on after these, with figures that look valid
FALLBACKS = ("Transient op started", "Transient op failed", "simulation(s) aborted",
             "Timestep too small", "no convergence")


def keeps(lag):
    """A lag over 90 degrees means f90 is below the tone, so the bit stays."""
    return lag > TARGET_DEG


def approximate(measure, code=0, top=BITS - 1, count=BITS):
    """Successive approximation of count bits from bit top down, the bits above
    them taken from code. Returns the code and its decisions as
    (bit, trial code, lag, kept)."""
    decisions = []
    for bit in range(top, top - count, -1):
        trial = code | (1 << bit)
        lag = measure(trial)
        decisions.append((bit, trial, lag, keeps(lag)))
        if keeps(lag):
            code = trial
    return code, decisions


def track(measure, code):
    """Step one code at a time towards 90 degrees, as the servo's tracking does,
    and keep the code that reads nearest. Returns the code and its lag."""
    lag = measure(code)
    step = 1 if keeps(lag) else -1
    for _ in range(TRACK_LIMIT):
        neighbour = code + step
        if not 0 <= neighbour <= TOP_CODE:
            return code, lag
        reading = measure(neighbour)
        if abs(reading - TARGET_DEG) >= abs(lag - TARGET_DEG):
            return code, lag
        code, lag = neighbour, reading
        if keeps(reading) != (step > 0):
            return code, lag
    raise BenchError(f"tracking moved {TRACK_LIMIT} codes from the search without crossing "
                     f"{TARGET_DEG:g} degrees")


def search(measure_ac, measure_tran):
    """The trim search at one tone: returns the code, its zero-crossing lag and
    every decision."""
    code, early = approximate(measure_ac, count=AC_BITS)
    code, late = approximate(measure_tran, code, top=BITS - 1 - AC_BITS, count=BITS - AC_BITS)
    code, lag = track(measure_tran, code)
    return code, lag, early + late


def check_log(text, where):
    for mark in FALLBACKS:
        if mark.lower() in text.lower():
            raise BenchError(f"{where}: '{mark}' in the log")


def vdac_law(code):
    return VD_LOW * VD_RATIO ** (code / TOP_CODE)


def check_mode(found, code, where):
    """Servo mode as applied: Vd at the code and the input comparator switching."""
    vd, swing = model.need(found, ["vd_v", "cmp_swing"], where)
    if abs(vd / vdac_law(code) - 1) > VD_TOLERANCE:
        raise BenchError(f"{where}: Vd is {vd * 1e3:.2f} mV, the vdac gives "
                         f"{vdac_law(code) * 1e3:.2f} mV at code {code}")
    if swing < MIN_SWING:
        raise BenchError(f"{where}: cmp_in_q swings {swing:.3g} of vddd, "
                         "so the comparators are off")


def summary(results):
    """The printed figures from the search result of each tone."""
    printed = {f"code_{tag}": results[tag]["code"] for tag in TONES}
    errors = {tag: abs(results[tag]["lag"] - TARGET_DEG) for tag in TONES}
    printed.update({f"lock_err_{tag}_deg": errors[tag] for tag in TONES})
    printed["lock_err_deg"] = model.worst(errors)[1]
    printed["code_ac_20k"] = results["20k"]["code_ac"]
    return printed


class Bench:
    """Runs the IP at one corner and keeps each reading by tone and code."""

    def __init__(self, folder, header, netlist):
        self.folder, self.header, self.netlist = folder, header, netlist
        self.readings = {}
        self.lock = threading.Lock()
        self.record = []

    def simulate(self, name, template, values):
        deck = model.write_deck(self.folder, name, template, self.header, self.netlist, values)
        found = model.ngspice(self.folder, deck)
        log = deck.with_suffix(".log")
        check_log(log.read_text(), log.name)
        return found

    def remember(self, key, reading):
        with self.lock:
            self.readings[key] = reading
            self.record.append((*key, reading))

    def ac_lag(self, tag, code):
        key = ("ac", tag, code)
        if key not in self.readings:
            name = f"ac_{tag}_{code:03d}"
            found = self.simulate(name, "trim_ac.sp", {"CODE": code, "HERTZ": TONES[tag]})
            lag = model.need(found, ["lag_deg"], f"{name}.log")[0]
            self.remember(key, float(crossings.wrap(lag, TARGET_DEG)))
        return self.readings[key]

    def tran_lag(self, tag, code):
        key = ("tran", tag, code)
        if key not in self.readings:
            name = f"tran_{tag}_{code:03d}"
            period = 1 / TONES[tag]
            found = self.simulate(name, "trim_tran.sp", {
                "CODE": code, "HERTZ": TONES[tag], "WAVE": f"{name}.dat",
                "STEP": f"{period / STEPS_PER_PERIOD:.6g}", "STOP": f"{PERIODS * period:.6g}"})
            check_mode(found, code, f"{name}.log")
            self.remember(key, crossings.read(self.folder / f"{name}.dat", TARGET_DEG))
        return self.readings[key]

    def tone(self, tag):
        code, lag, decisions = search(lambda trial: self.ac_lag(tag, trial),
                                      lambda trial: self.tran_lag(tag, trial))
        result = {"code": code, "lag": lag, "decisions": decisions}
        if tag == "20k":
            result["code_ac"], _ = approximate(lambda trial: self.ac_lag(tag, trial))
        return tag, result

    def write_record(self, results):
        lines = ["# every reading: method, tone, code, lag in degrees"]
        lines += [f"{method} {tag} {code} {lag:.4f}"
                  for method, tag, code, lag in sorted(self.record)]
        lines.append("# decisions: tone, bit, trial code, lag in degrees, kept")
        for tag, result in results.items():
            lines += [f"{tag} {bit} {trial} {lag:.4f} {int(kept)}"
                      for bit, trial, lag, kept in result["decisions"]]
            lines.append(f"# {tag}: code {result['code']}, zero-crossing lag {result['lag']:.4f}")
        (self.folder / "trim_search.txt").write_text("\n".join(lines) + "\n")


def run():
    env = model.environment()
    folder = env["SIGNOFF_DIR"]
    model.spiceinit(folder)
    bench = Bench(folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])

    # 20k first, as it carries the pure-AC search too
    results = {}
    pool = ThreadPoolExecutor(PROCESSES)
    try:
        futures = [pool.submit(bench.tone, tag) for tag in ("20k", "10k", "40k")]
        results.update(future.result() for future in futures)
    finally:
        pool.shutdown(cancel_futures=True)
        bench.write_record(results)
    return summary(results)


def main():
    model.report("trim", run)


if __name__ == "__main__":
    main()
