import os
import re
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from zoomadc import trim  # noqa: E402

TRIM_TEMP = 27.0
TRIM_VDD = 1.2
NOMINAL_STEP_MV = 2.2
INPUT_CM = 0.3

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

    def __init__(self, deck, log):
        self.log = open(log, "w")
        self.process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p", str(deck)], stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.count = 0
        self.command("save v(out) v(out_b)")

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

    def condition(self, temp, vdd):
        self.temp = temp
        self.vdd = vdd

    # reset puts back the deck's temperature, so the corner's goes in after it
    def set_code(self, code):
        bits = [f"alterparam code{bit}={(code >> bit) & 1}" for bit in range(4)]
        text = self.session.command(*bits, f"alterparam vdd={self.vdd}", "reset", f"option temp={self.temp}", "op",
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


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    deck = folder / "comparator_trim.sp"
    deck.write_text(DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], cm=INPUT_CM))
    started = time.monotonic()
    session = Session(deck, folder / "comparator_trim.log")
    bench = Bench(session)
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

    step = (trips[-1] - trips[0]) / 15
    print(f"trim_code = {code}")
    print(f"trim_step_mv = {step:.4f}")
    print(f"trim_low_mv = {trips[0] - trips[trim.ZERO_CODE]:.4f}")
    print(f"trim_high_mv = {trips[-1] - trips[trim.ZERO_CODE]:.4f}")
    print(f"offset_at_trim_mv = {trips[code]:.4f}")
    print(f"offset_untrimmed_mv = {untrimmed:.4f}")
    print(f"offset_trimmed_mv = {abs(trimmed):.4f}")
    print(f"slow_decisions = {bench.slow_decisions}")
    print(f"run time {time.monotonic() - started:.1f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except trim.TrimError as error:
        print(f"comparator_trim: {error}", file=sys.stderr)
        sys.exit(1)
