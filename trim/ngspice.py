import os
import random
import re
import shutil
import subprocess
from pathlib import Path

from .device import Device, DeviceError

PERIOD_NS = 50.0
FIRST_RISE_NS = 5.0
EDGE_NS = 0.7
HIGH_NS = 24.3
SAMPLE_NS = 24.5
NOISE_STEP_NS = PERIOD_NS - EDGE_NS - HIGH_NS
OPTIONS = ".options reltol=1e-4 method=gear rshunt=1e12"
STOP_NS = 200000.0

# keep the largest step at 1 ns, because with 5 ns two samples in twenty stopped on
# "timestep too small" at node hold while the comparators integrated near balance
MAX_STEP_NS = 1.0

VALUE = re.compile(r"^(\S+)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(r"error|abort|too small|singular|no such|in the past", re.IGNORECASE)


class SimulationError(RuntimeError):
    """ngspice failed, quit or printed an error."""


def spiceinit(folder):
    """Copy the kit's .spiceinit beside the deck, single-threaded."""
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    source = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    target = Path(folder) / ".spiceinit"
    shutil.copyfile(source, target)
    with open(target, "a") as handle:
        handle.write("set num_threads=1\n")


def environment():
    env = dict(os.environ)
    env.setdefault("PDK_ROOT", "/opt/pdk")
    env["PDK"] = "ihp-sg13g2"
    return env


class Bench:
    """What signoff passes a command bench or a post script in its environment."""

    def __init__(self, env=None):
        env = os.environ if env is None else env
        self.env = env
        self.folder = Path(env["SIGNOFF_DIR"])
        self.header = env["SIGNOFF_HEADER"]
        self.netlist = env["SIGNOFF_NETLIST"]
        self.vdd = float(env["SIGNOFF_VDD"])
        self.vddd = float(env["SIGNOFF_VDDD"])
        self.seed = int(env.get("SIGNOFF_SEED") or 0)

    @property
    def celsius(self):
        return float(self.env["SIGNOFF_TEMP"])


def header_without_temperature(path):
    """The header's lines with its .temp dropped, since the session sets its own."""
    lines = Path(path).read_text().splitlines()
    return "\n".join(line for line in lines if not line.lower().startswith(".temp"))


class Session:
    """One interactive ngspice process in pipe mode."""

    def __init__(self, deck, folder, log):
        self.folder = Path(folder)
        self.log = open(log, "w")
        self.marker = 0
        self.process = subprocess.Popen(
            ["ngspice", "-p", str(deck)], cwd=self.folder, env=environment(),
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
            text=True, bufsize=1)
        self.command("echo loaded")

    def command(self, *lines):
        """Send lines, wait for them to finish and return what ngspice printed."""
        self.marker += 1
        tag = f"@@done{self.marker}"
        try:
            for line in lines:
                self.process.stdin.write(line + "\n")
            self.process.stdin.write(f"echo {tag}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimulationError("ngspice has quit") from None

        printed = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise SimulationError("ngspice quit before answering:\n" + "".join(printed[-20:]))
            self.log.write(line)
            if line.strip() == tag:
                break
            printed.append(line)

        for line in printed:
            text = line.split("->", 1)[-1] if line.startswith("ngspice ") else line
            if FAILURE.search(text) and not text.strip().startswith("echo"):
                raise SimulationError(text.strip())
        return printed

    def values(self, *lines):
        """Run lines and collect every 'name = number' that they print."""
        found = {}
        for line in self.command(*lines):
            match = VALUE.match(line.split("->", 1)[-1].strip())
            if match:
                try:
                    found[match.group(1)] = float(match.group(2))
                except ValueError:
                    continue
        return found

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
            self.process.wait()
        self.log.close()


def logic_level(volts, vddd, comparator):
    """A dec voltage as 0 or 1; anything between 30% and 70% of vddd is an error."""
    if volts < 0.3 * vddd:
        return 0
    if volts > 0.7 * vddd:
        return 1
    raise DeviceError(f"comparator {comparator}: dec at {volts:.3f} V is no logic level")


def noise_points(sigma, clocks, rng):
    """PWL pairs of a noise level that steps once a clock, at the start of reset.

    Each step rides on the falling clock edge, so that the noise source adds no
    breakpoints of its own to the transient.
    """
    points = ["0 0"]
    for i in range(clocks):
        edge = max(FIRST_RISE_NS + i * PERIOD_NS - NOISE_STEP_NS, 0.5)
        value = rng.gauss(0.0, sigma)
        points.append(f"{edge:.3f}n {points[-1].split()[1]}")
        points.append(f"{edge + EDGE_NS:.3f}n {value:.6e}")
    return " ".join(points)


def trim_deck(header, netlist, vdd, vddd, comparators, noise_sigma, noise_clocks, seed):
    rng = random.Random(seed)
    lines = [
        "* comparator trim device",
        header_without_temperature(header),
        f".include {netlist}",
        "",
        "* supplies, clock and tester",
        f"vdda vdda 0 {vdd}",
        f"vddd vddd 0 {vddd}",
        f"vclk clk 0 pulse(0 {vdd} {FIRST_RISE_NS}n {EDGE_NS}n {EDGE_NS}n {HIGH_NS}n {PERIOD_NS}n)",
        "vlevel level 0 dc 0.6",
        "rsource level hold 1k",
        "xhold hold 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1",
        f"vtrimgate trimgate 0 dc {vdd}",
        "vrefgate refgate 0 dc 0",
    ]
    for k in range(1, comparators + 1):
        bits = " ".join(f"t{k}b{b}" for b in reversed(range(6)))
        lines += [
            "",
            f"* comparator {k}",
            f"vnoise{k} noise{k} 0 pwl({noise_points(noise_sigma, noise_clocks, rng)})",
            f"enoise{k} inp{k} hold noise{k} 0 1",
            f"xtrimswitch{k} inn{k} trimgate hold 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1",
            f"xdac{k} inn{k} 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1",
            f"vref{k} ref{k} 0 dc 0.6",
            f"rref{k} ref{k} refsource{k} 1k",
            f"xrefswitch{k} inn{k} refgate refsource{k} 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1",
            f"ibias{k} ibias{k} 0 5u",
        ]
        lines += [f"vt{k}b{b} t{k}b{b} 0 dc 0" for b in range(6)]
        lines.append(f"xcmp{k} inp{k} inn{k} clk {bits} dec{k} ibias{k} vdda vddd 0 comparator")
    lines += ["", OPTIONS, ".end", ""]
    return "\n".join(lines)


class NgspiceDevice(Device):
    """The trim device simulated by ngspice.

    The mismatch sample is drawn from the header's seed when the deck is read,
    so every session on the same deck holds the same sample. A temperature
    change starts a fresh session, because a transient that has been stopped
    cannot take a breakpoint earlier than its own time.
    """

    def __init__(self, folder, header, netlist, vdd, vddd, noise_sigma, noise_clocks,
                 seed, comparators=3, temperature=27.0):
        self.folder = Path(folder)
        self.comparators = comparators
        self.vdd = vdd
        self.vddd = vddd
        spiceinit(self.folder)
        self.deck = self.folder / "trim_device.sp"
        self.deck.write_text(trim_deck(header, netlist, vdd, vddd, comparators,
                                       noise_sigma, noise_clocks, seed))
        self.session = None
        self.sessions = 0
        self.level = 0.6
        self.words = [1 << 5] * comparators
        self.references = [0.0] * comparators
        self.trimming = True
        self.noisy = True
        self.set_temperature(temperature)

    def set_temperature(self, celsius):
        """Restart at this temperature with the same codes, level and mode."""
        if self.session is not None:
            self.session.close()
        self.sessions += 1
        self.session = Session(self.deck, self.folder,
                               self.folder / f"trim_device_{self.sessions}.log")
        self.temperature = celsius
        self.clocks = 0
        self.running = False
        names = " ".join(f"v(dec{k})" for k in range(1, self.comparators + 1))
        self.session.command(f"save {names}", f"option temp={celsius}")
        self.set_trim(self.words)
        self.set_level(self.level)
        if self.trimming:
            self.trim_mode(self.noisy)
        else:
            self.measure_mode()
            self.set_differences(self.references)

    def set_trim(self, words):
        if len(words) != self.comparators:
            raise ValueError("one trim word per comparator")
        lines = []
        for k, word in enumerate(words, start=1):
            if not 0 <= word < 64:
                raise ValueError(f"trim word {word} out of range")
            for b in range(6):
                level = self.vddd if word >> b & 1 else 0
                lines.append(f"alter vt{k}b{b} dc={level}")
        self.session.command(*lines)
        self.words = list(words)

    def set_level(self, volts):
        self.level = volts
        self.session.command(f"alter vlevel dc={volts}")

    def trim_mode(self, noisy=True):
        """Short each inn to the hold node through its trim switch."""
        self.trimming = True
        self.noisy = noisy
        self.session.command(f"alter vtrimgate dc={self.vdd}", "alter vrefgate dc=0",
                             *[f"alter enoise{k} gain={1 if noisy else 0}"
                               for k in range(1, self.comparators + 1)])

    def measure_mode(self):
        """Drive each inn from its own reference, noise off."""
        self.trimming = False
        self.session.command("alter vtrimgate dc=0", f"alter vrefgate dc={self.vdd}",
                             *[f"alter enoise{k} gain=0" for k in range(1, self.comparators + 1)])

    def set_differences(self, deltas):
        """inp - inn for each comparator, in volts, in measure mode."""
        self.references = list(deltas)
        self.session.command(*[f"alter vref{k} dc={self.level - delta:.9f}"
                               for k, delta in enumerate(deltas, start=1)])

    def clock(self, count):
        decisions = [[] for _ in range(self.comparators)]
        names = [f"v(dec{k})[n]" for k in range(1, self.comparators + 1)]
        for _ in range(count):
            sample = FIRST_RISE_NS + self.clocks * PERIOD_NS + SAMPLE_NS
            start = "resume" if self.running else f"tran 1n {STOP_NS}n 0 {MAX_STEP_NS}n"
            found = self.session.values("delete all", f"stop when time > {sample}n", start,
                                        "let n = length(time) - 1", "print time[n] " + " ".join(names))
            self.running = True
            self.clocks += 1
            reached = found.get("time[n]")
            if reached is None or not sample * 1e-9 <= reached < (sample + 1.0) * 1e-9:
                raise DeviceError(f"the transient stopped at {reached} s, not after {sample} ns")
            for k, name in enumerate(names):
                if name not in found:
                    raise DeviceError(f"no decision from comparator {k + 1}")
                decisions[k].append(logic_level(found[name], self.vddd, k + 1))
        return decisions

    def close(self):
        if self.session is not None:
            self.session.close()
            self.session = None
