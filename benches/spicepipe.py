import re
import subprocess
from pathlib import Path

# Lines that make a result worthless. A failed 'meas' is caught where its value is read.
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"interrupted due to error|Timestep too small|no such command|is not a valid .* line|"
                   r"^Undefined parameter|Unable to open input file|no such vector|"
                   r"Too (few|many) parameters for subcircuit|singular matrix|could not find a valid modelname",
                   re.I | re.M)
END = "@@humslice-end@@"


class SimError(RuntimeError):
    """ngspice failed, or printed an error: the run's figures are not to be used."""


class Ngspice:
    def __init__(self, deck, log):
        self.log = open(log, "w")
        self.process = subprocess.Popen(["ngspice", "-p", str(deck)], stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                        bufsize=1, cwd=Path(deck).parent)
        self.run("echo started")

    def run(self, *lines):
        """Send control lines; return what ngspice printed for them. Raises SimError on any error."""
        self.process.stdin.write("\n".join(lines) + f"\necho {END}\n")
        self.process.stdin.flush()
        out = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.flush()
                raise SimError(f"ngspice ended while running {lines[:2]}; see {self.log.name}")
            self.log.write(line)
            if line.strip() == END:
                break
            out.append(line)
        text = "".join(out)
        bad = [m.string[m.start():].split("\n")[0] for m in ERROR.finditer(text)]
        if bad:
            self.log.flush()
            raise SimError(f"ngspice: {bad[0].strip()[:160]}; see {self.log.name}")
        return text

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
            self.process.wait(timeout=60)
        finally:
            self.log.close()
