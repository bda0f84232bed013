import os
import re
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from zoomadc import reading, trim  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONVERTER_COMPARATOR = "xdut.xsar.xcmp"

# drawn parameters of each kit device, by the name of the device inside the kit's subcircuit
DRAWN = {
    "sg13_lv_pmos": ("nsg13_lv_pmos", ("w", "l", "delvto", "factuo")),
    "sg13_lv_nmos": ("nsg13_lv_nmos", ("w", "l", "delvto", "factuo")),
    "rppd": ("nr1", ("nsmm_rsh", "nsmm_w", "nsmm_l")),
}

TRIM_TEMP = 27.0
TRIM_VDD = 1.2
NOMINAL_STEP_MV = 2.2
# the top plates sit at VCMX when the comparator decides
INPUT_CM = reading.references(trim.TrimError)["vcmx_level"]

DECK = """comparator trim
.include "{header}"
.include "{netlist}"
.param code3=1 code2=0 code1=0 code0=0

vdda vdda 0 {{vdd}}
iib ib 0 5u

* top plates through the array's impedance
vp source_p 0 dc {cm}
vn source_n 0 dc {cm}
rp source_p inp 20k
rn source_n inn 20k
cp inp 0 320f
cn inn 0 320f

* one sar evaluation edge
vclk clock_source 0 pulse(0 {{vdd}} 0.5n 100p 100p 31.15n 62.5n)
rclk clock_source clk 100

vt3 trim3 0 {{code3*vdd}}
vt2 trim2 0 {{code2*vdd}}
vt1 trim1 0 {{code1*vdd}}
vt0 trim0 0 {{code0*vdd}}

xdut inp inn clk trim3 trim2 trim1 trim0 out out_b ib vdda 0 sar_comparator

* previous decision low
* the operating point would otherwise leave the output latch balanced, and a decision then depends on the time step
.ic v(xdut.q)=0 v(xdut.q_b)={{vdd}}

* logic buffer inputs
cout out 0 5f
coutb out_b 0 5f
.end
"""

FAILURE = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                     r"Timestep too small|Transient op|no such command|Unable to open|Undefined parameter", re.M)


class Session:
    """One interactive ngspice, so that the mismatch sample stays the same across codes and conditions."""

    def __init__(self, deck, log, saves="v(out) v(out_b)", cwd=None):
        self.log = open(log, "w")
        self.process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p", str(deck)], stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1, cwd=cwd)
        self.count = 0
        self.command(f"save {saves}")

    def command(self, *lines):
        self.count += 1
        marker = f"end_of_step_{self.count}"
        self.process.stdin.write("\n".join(lines) + f"\necho {marker}\n")
        self.process.stdin.flush()
        text = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            text.append(line)
        else:
            raise trim.TrimError(f"ngspice stopped during: {lines}")
        text = "".join(text)
        failure = FAILURE.search(text)
        if failure:
            raise trim.TrimError(f"ngspice failed: {failure.group(0).strip()} during {lines}")
        return text

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
            self.process.wait(timeout=30)
        finally:
            self.log.close()


class Bench:
    def __init__(self, session):
        self.session = session
        self.temp = None
        self.vdd = None
        self.slow_decisions = 0
        self.draws = []

    def condition(self, temp, vdd):
        self.temp = temp
        self.vdd = vdd

    # reset puts back the deck's temperature, so the corner's goes in after it
    def set_code(self, code):
        bits = [f"alterparam code{bit}={(code >> bit) & 1}" for bit in range(4)]
        draws = [f"alter @{device}[{name}] = {value!r}" for device, name, value in self.draws]
        text = self.session.command(*bits, f"alterparam vdd={self.vdd}", "reset", *draws, f"option temp={self.temp}", "op",
                                    "print v(vdda)")
        if f"TEMP = {self.temp:.6f}" not in text:
            raise trim.TrimError(f"ngspice did not take the temperature {self.temp}")
        supply = re.search(r"v\(vdda\) = (\S+)", text)
        if not supply or abs(float(supply[1]) - self.vdd) > 1e-6:
            raise trim.TrimError(f"ngspice did not take the supply {self.vdd}")

    def evaluate(self, millivolts, stop):
        half = millivolts * 0.5e-3
        text = self.session.command(
            f"alter vp dc={INPUT_CM + half:.7f}",
            f"alter vn dc={INPUT_CM - half:.7f}",
            f"tran 100p {stop}",
            "let out_end = v(out)[length(v(out)) - 1]",
            "let out_b_end = v(out_b)[length(v(out_b)) - 1]",
            'echo "decision = $&out_end, $&out_b_end"')
        return trim.parse_decision(text, self.vdd)

    # most decisions settle in 3.5 ns; one within a few uV of the trip point gets the sar's whole 31 ns
    def decide(self, millivolts):
        try:
            return self.evaluate(millivolts, "4n")
        except trim.Unresolved:
            self.slow_decisions += 1
            return self.evaluate(millivolts, "31n")


def comparator_devices(netlist):
    """(instance, kit model) of every device in the sar_comparator subcircuit, in lower case."""
    body = re.search(r"(?ims)^\.subckt\s+sar_comparator\b(.*?)^\.ends", netlist)
    if not body:
        raise trim.TrimError("the netlist holds no sar_comparator")
    devices = []
    for line in re.sub(r"\n\+", " ", body[1]).splitlines()[1:]:
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        if words[0][0].lower() != "x":
            raise trim.TrimError(f"sar_comparator holds a device that the kit does not draw: {words[0]}")
        model = [word for word in words if "=" not in word][-1].lower()
        if model not in DRAWN:
            raise trim.TrimError(f"no drawn parameters known for {model} ({words[0]})")
        devices.append((words[0].lower(), model))
    if not devices:
        raise trim.TrimError("sar_comparator holds no devices")
    return devices


def parse_print(text, device, names):
    """Values of the named parameters of one device from the output of ngspice print."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*@(\S+)\[(\w+)\]\s*=\s*(\S+)\s*$", line)
        if match and match[1].lower() == device.lower():
            values[match[2].lower()] = reading.number(match[3], f"{device} {match[2]}", trim.TrimError)
    missing = [name for name in names if name not in values]
    if missing:
        raise trim.TrimError(f"ngspice printed no {missing} for {device}")
    return [values[name] for name in names]


def converter_deck(source, header, netlist, folder, controls=True, extra=()):
    """The converter deck with the run's models and cells, its .inc files read in, and extra lines at the end.

    Without controls, its own control blocks are left out, so that ngspice only reads the circuit or
    runs the extra ones.
    """
    lines = [f'.include "{header}"', f'.include "{netlist}"']
    text = Path(source).read_text().replace("$ROOT", str(ROOT))
    for line in text.splitlines()[1:]:
        include = re.match(r"\s*\.include\s+['\"]?([^'\"\s]+)", line, re.I)
        if include and include[1].endswith(".inc"):
            lines += Path(include[1]).read_text().splitlines()
        elif line.strip().lower() != ".end":
            lines.append(line)
    body = "\n".join(lines)
    if not controls:
        body = re.sub(r"(?ims)^\.control\b.*?^\.endc\b", "", body)
    body = "\n".join([body, *extra])

    # ngspice lowers the case of sim_args, so the controller is linked into the run folder
    cosim = folder / "cosim.vvp"
    cosim.unlink(missing_ok=True)
    cosim.symlink_to(ROOT / "build" / "rtl" / "zoom_controller_cosim.vvp")
    body = re.sub(r'sim_args\s*=\s*\[\s*"[^"]*"', 'sim_args=["./cosim.vvp"', body)
    return f"{text.splitlines()[0]}\n{body}\n.end\n"


def converter_draws(source, header, netlist, folder):
    """The mismatch values that the converter deck draws for its comparator at this seed.

    ngspice draws in the order in which it expands the instances, so the same seed gives a comparator
    alone other values than the one inside the converter. Those values are read here and set on the
    bench's comparator after every reset.
    """
    devices = comparator_devices(Path(netlist).read_text())
    deck = folder / "converter_parse.sp"
    deck.write_text(converter_deck(source, header, netlist, folder, controls=False))
    session = Session(deck, folder / "converter_parse.log", saves="v(vdda)", cwd=folder)
    draws = []
    try:
        for instance, model in devices:
            inner, names = DRAWN[model]
            device = f"n.{CONVERTER_COMPARATOR}.{instance}.{inner}"
            text = session.command("print " + " ".join(f"@{device}[{name}]" for name in names))
            values = parse_print(text, device, names)
            draws += [(f"n.xdut.{instance}.{inner}", name, value) for name, value in zip(names, values)]
    finally:
        session.close()
    return draws


def trim_offsets(folder, header, netlist, temp, vdd, draws=()):
    """The production search at 27 C and 1.2 V, then the kept code read at temp and vdd.

    Returns the kept code, the trip points of the sweep, the signed offsets in mV before and after
    trim at temp and vdd, and the count of decisions that needed the whole 31 ns.
    """
    deck = folder / "comparator_trim.sp"
    deck.write_text(DECK.format(header=header, netlist=netlist, cm=INPUT_CM))
    session = Session(deck, folder / "comparator_trim.log")
    bench = Bench(session)
    bench.draws = list(draws)
    try:
        # production search at room temperature and nominal supply
        bench.condition(TRIM_TEMP, TRIM_VDD)
        trips = trim.sweep_trips(bench.set_code, bench.decide, NOMINAL_STEP_MV)
        (folder / "trim_sweep.txt").write_text(trim.format_sweep(trips))
        code = trim.best_code(trim.parse_sweep((folder / "trim_sweep.txt").read_text()))

        # the stored code at the corner's conditions
        bench.condition(temp, vdd)
        bench.set_code(trim.ZERO_CODE)
        untrimmed = trim.find_trip(bench.decide, trips[trim.ZERO_CODE], 24.0, 9, 48.0, 10)
        bench.set_code(code)
        trimmed = trim.find_trip(bench.decide, trips[code], 3.0, 6, 48.0, 10)
    finally:
        session.close()
    return code, trips, untrimmed, trimmed, bench.slow_decisions


def search(folder, header, netlist, temp, vdd, draws=()):
    code, trips, untrimmed, trimmed, slow_decisions = trim_offsets(folder, header, netlist, temp, vdd, draws)
    return {
        "trim_code": f"{code}",
        "trim_step_mv": f"{(trips[-1] - trips[0]) / 15:.4f}",
        "trim_low_mv": f"{trips[0] - trips[trim.ZERO_CODE]:.4f}",
        "trim_high_mv": f"{trips[-1] - trips[trim.ZERO_CODE]:.4f}",
        "offset_at_trim_mv": f"{trips[code]:.4f}",
        "offset_untrimmed_mv": f"{untrimmed:.4f}",
        "offset_trimmed_mv": f"{abs(trimmed):.4f}",
        "slow_decisions": f"{slow_decisions}",
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    started = time.monotonic()
    result = search(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                    float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"]))
    for name, value in result.items():
        print(f"{name} = {value}")
    print(f"run time {time.monotonic() - started:.1f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except trim.TrimError as error:
        print(f"comparator_trim: {error}", file=sys.stderr)
        sys.exit(1)
