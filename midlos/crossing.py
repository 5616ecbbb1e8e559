"""Transistor crossing of the whole slicer."""

from pathlib import Path

from . import spice
from .offset import LatchGuide, Session
from .search import SearchError, find_thresholds

ROOT = Path(__file__).resolve().parents[1]
SLICER = ROOT / "ip/midlos_slicer.spice"

REFL = 0.700
REFH = 0.764
TAPS = 32
PERIOD_NS = 50.0
READ_NS = 20.0
STEP_NS = 0.2

# Each counted decision follows one decision at one of these inputs
PRECONDITIONS = {"low": 0.65, "high": 1.0}
FIRST_STROBE_NS = 360.0
# Room for two searches of 14 decisions each, about three times what they take
MAX_DECISIONS = 28
STEP_MV = 1.0
LIMIT_MV = 20.0
RESOLUTION_MV = 0.05


def ideal_tap(code):
    return REFL + code * (REFH - REFL) / TAPS


def slicer_body():
    """The slicer's top level without its .include lines, which the netlist replaces."""
    lines = SLICER.read_text().splitlines()
    return "\n".join(line for line in lines if not line.lower().startswith(".include"))


def code_sources(code):
    """Code pin sources of one code, each through 100 Ohm."""
    lines = []
    for bit in range(5):
        level = "{vdd}" if code >> bit & 1 else "0"
        lines.append(f"vcode{bit} code{bit}_src 0 {level}")
        lines.append(f"rcode{bit} code{bit}_src code{bit} 100")
    return "\n".join(lines)


def crossing_deck(header, netlist, code):
    """The whole slicer at one code with vin left to alter between decisions."""
    return f"""midlos slicer crossing at code {code}
.include {header}
.include {netlist}
{slicer_body()}

* Supply and references
vdd vdd 0 {{vdd}}
vrefh refh_src 0 {REFH}
rrefh refh_src refh 50
vrefl refl_src 0 {REFL}
rrefl refl_src refl 50

* Clock, rising at 10 ns + 50 ns * k
vclk clk_src 0 pulse(0 {{vdd}} 10n 0.5n 0.5n 24.5n 50n)
rclk clk_src clk 100

* Enable after 20 ns, nocal low
ven en_src 0 pwl(0 0 20n 0 20.5n {{vdd}})
ren en_src en 100
vnocal nocal_src 0 0
rnocal nocal_src nocal 100
{code_sources(code)}

* Input through the TIA's 5 kOhm
vin vin_src 0 {PRECONDITIONS["low"]}
rin vin_src vin 5k

xslicer vdd 0 vin refh refl clk en nocal code0 code1 code2 code3 code4 sd rdy midlos_slicer

* Output load, a kit flip-flop and 20 fF
xload load_q load_qn clk sd vdd vdd 0 sg13g2_dfrbp_1
cload sd 0 20f

* Solve with KLU, as Sparse 1.3 turned the operating point at ss_cold with en low to NaN
.options reltol=1e-4 klu
.control
option num_threads=1
save v(sd) v(xslicer.outp) v(xslicer.outn)
.endc
.end
"""


class LoggedSession(Session):
    """A pipe-mode session that keeps ngspice's output in a file."""

    def __init__(self, deck, folder):
        self.log_path = Path(folder) / "session.log"
        self.log_path.write_text("")
        super().__init__(deck, folder)

    def run(self, *commands):
        try:
            text = super().run(*commands)
        except spice.SpiceError as error:
            with self.log_path.open("a") as log:
                log.write(f"{error}\n")
            raise
        with self.log_path.open("a") as log:
            log.write(text)
        return text


class Slicer:
    """One continuous transient of the whole slicer, stopped after every strobe.

    Each counted decision follows a decision at one of the PRECONDITIONS, so
    that it starts from a known sd and a known last input.
    """

    def __init__(self, header, netlist, vdd, code, folder):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "crossing.sp").write_text(crossing_deck(header, netlist, code))
        self.vdd = vdd
        self.code = code
        self.strobe_ns = FIRST_STROBE_NS
        self.started = False
        self.decisions = 0
        self.latch_file = folder / "latch.txt"
        self.guides = {key: LatchGuide(vdd) for key in PRECONDITIONS}
        self.session = LoggedSession(folder / "crossing.sp", folder)

    def advance(self, until_ns):
        """Run to a time and return sd there."""
        start = "resume" if self.started else \
            f"tran {spice.step_ns(STEP_NS)}n {FIRST_STROBE_NS + 2 * PERIOD_NS * MAX_DECISIONS}n"
        self.started = True
        text = self.session.run(
            "delete all",
            f"stop when time = {until_ns}n",
            start,
            "let sd_now = v(sd)[length(time) - 1]",
            "let time_now = time[length(time) - 1] * 1e9",
            "print sd_now time_now")
        values = spice.parse_values(text, ["sd_now", "time_now"])
        if abs(values["time_now"] - until_ns) > 1e-3:
            raise spice.SpiceError(f"the transient stopped at {values['time_now']} ns, "
                                   f"not at {until_ns} ns")
        return values["sd_now"]

    def level(self, sd, when):
        if sd > 0.8 * self.vdd:
            return True
        if sd < 0.2 * self.vdd:
            return False
        raise SearchError(f"sd undecided at {sd:.3f} V {when}")

    def decide(self, precondition, input_mv):
        """Decide at a precondition, then once counted.

        Returns whether the counted decision reads vin above the tap, and the crossing
        guessed from the latch so far, or None.
        """
        if self.decisions == MAX_DECISIONS:
            raise SearchError(f"no crossing at code {self.code} after {MAX_DECISIONS} decisions")
        self.decisions += 1
        level = PRECONDITIONS[precondition]
        vin = ideal_tap(self.code) + input_mv * 1e-3
        strobe = self.strobe_ns

        # decide once at the precondition
        self.session.run(f"alter vin dc = {level}")
        before = self.advance(strobe - PERIOD_NS + READ_NS)
        expected = level > ideal_tap(self.code)
        if self.level(before, f"after the decision at {level} V") != expected:
            raise SearchError(f"sd reads {'low' if expected else 'high'} after a decision at "
                              f"{level} V at code {self.code}")

        # step the input 20 ns after that strobe and read the next decision
        self.session.run(f"alter vin dc = {vin:.7f}")
        after = self.advance(strobe + READ_NS)
        self.strobe_ns += 2 * PERIOD_NS
        reads_high = self.level(after, f"{READ_NS} ns after the strobe at {strobe} ns")

        # keep the latch difference for the next input
        self.session.run("let latch_difference = v(xslicer.outp) - v(xslicer.outn)",
                         f"wrdata {self.latch_file} latch_difference")
        return reads_high, self.guides[precondition].read(input_mv, reads_high, self.latch_file, strobe)

    def close(self):
        self.session.close()


def transistor_crossing(header, netlist, vdd, code, folder, log):
    """Inputs at which the whole slicer turns high after each precondition, in mV from the ideal tap.

    The two searches take turns in one transient.
    """
    slicer = Slicer(header, netlist, vdd, code, folder)
    try:
        found = find_thresholds(slicer.decide, list(PRECONDITIONS), 0.0, STEP_MV, RESOLUTION_MV,
                                LIMIT_MV, log=log)
    finally:
        slicer.close()
    for key, value in found.items():
        log(f"transistor crossing {value:+.4f} mV from the ideal tap after {PRECONDITIONS[key]} V")
    log(f"{slicer.decisions} decisions in one transient")
    return {f"transistor_crossing_mv_{code}_{key}": value for key, value in found.items()}
