"""The model as a trim device, and the process that runs it."""
import subprocess
from pathlib import Path

from trim.device import Device, DeviceError

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "ctrl_pkg.sv", ROOT / "rtl" / "ctrl.sv"] + [
    ROOT / "model" / f"{name}.sv"
    for name in ("model_pkg", "sampler", "comparator_model", "buffer_copy", "dac_network",
                 "rutsar_model")]
HARNESS = ROOT / "model" / "harness.cpp"


class ModelError(RuntimeError):
    pass


def build(folder):
    """Verilate the model with its harness into folder and return the binary."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # buffer_out is one array, so buf_end's input reading buf_mid's output looks circular
    command = ["verilator", "--cc", "--exe", "--build", "-j", "1", "-Wno-fatal", "-Wno-UNOPTFLAT",
               "--top-module", "rutsar_model", "-Mdir", str(folder), "-o", "rutsar_model",
               *map(str, SOURCES), str(HARNESS)]
    run = subprocess.run(command, capture_output=True, text=True)
    (folder / "verilator.log").write_text(run.stdout + run.stderr)
    binary = folder / "rutsar_model"
    if run.returncode != 0 or not binary.exists():
        raise ModelError(f"verilator failed with exit code {run.returncode}")
    return binary


def built():
    """The model that 'make model' built, refused when a source is newer."""
    binary = ROOT / "build" / "model" / "rutsar_model"
    if not binary.exists():
        raise ModelError(f"{binary} is missing; run make all")
    stamp = binary.stat().st_mtime
    stale = [source.name for source in SOURCES + [HARNESS] if source.stat().st_mtime > stamp]
    if stale:
        raise ModelError(f"{binary} is older than {', '.join(stale)}; run make all")
    return binary


class ModelProcess:
    """The verilated model behind a pipe, one command a line."""

    def __init__(self, binary, parameters, seed, log):
        self.log = open(log, "w")
        self.process = subprocess.Popen([str(binary), str(parameters), str(seed)],
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        text=True, bufsize=1)
        self.expect("ready")

    def expect(self, word):
        line = self.process.stdout.readline()
        self.log.write(line)
        fields = line.split()
        if not fields or fields[0] != word:
            raise ModelError(f"the model answered {line.strip()!r} where {word} was due")
        return fields[1:]

    def send(self, text, reply="ok"):
        self.log.write("> " + text.splitlines()[0] + "\n")
        try:
            self.process.stdin.write(text + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise ModelError("the model has quit") from None
        return self.expect(reply)

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
            self.process.wait()
        self.log.close()
        if self.process.returncode != 0:
            raise ModelError(f"the model exited with code {self.process.returncode}")

    def convert(self, volts):
        """Codes of the given inputs, one conversion each, in order."""
        text = f"convert {len(volts)}\n" + "\n".join(f"{value:.9f}" for value in volts)
        codes = [int(code) for code in self.send(text, reply="codes")]
        if len(codes) != len(volts) or not all(0 <= code < 256 for code in codes):
            raise ModelError("the model returned too few codes or a code out of range")
        return codes


class ModelDevice(Device):
    """The model in trim mode, seen as the tester sees the macro."""

    def __init__(self, process):
        self.process = process
        self.process.send("trim 1")

    def set_trim(self, words):
        if len(words) != self.comparators or not all(0 <= word < 64 for word in words):
            raise ValueError(f"trim words {words} are not three 6-bit codes")
        self.process.send("words " + " ".join(str(word) for word in words))

    def set_level(self, volts):
        self.process.send(f"level {volts:.9f}")

    def clock(self, count):
        # CODE_0 to CODE_2 carry cmp_th1, cmp_mid and cmp_th2
        codes = [int(code) for code in self.process.send(f"clock {count}", reply="decisions")]
        if len(codes) != count:
            raise DeviceError(f"expected {count} decisions, got {len(codes)}")
        return [[code >> k & 1 for code in codes] for k in range(self.comparators)]
