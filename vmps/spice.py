"""An ngspice session in pipe mode, for benches that decide between analyses."""

import itertools
import subprocess


class SpiceError(RuntimeError):
    pass


class Session:
    """One ngspice process, so one mismatch sample for every analysis run in it."""

    _marks = itertools.count(1)

    def __init__(self, deck, workdir, log):
        self.log = open(log, "w")
        self.process = subprocess.Popen(
            ["ngspice", "-p", str(deck)], cwd=workdir, stdin=subprocess.PIPE,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.command("set num_threads=1")

    def command(self, text):
        """Run control lines and return what they printed."""
        mark = next(self._marks)
        # the echoed command line shows the variable's name, the output its value
        self.process.stdin.write(f"{text}\nlet endmark = {mark}\necho endmark-$&endmark\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise SpiceError("ngspice ended early; see " + self.log.name)
            self.log.write(line)
            if line.strip() == f"endmark-{mark}":
                break
            lines.append(line)
        for line in lines:
            lowered = line.lower()
            if "error" in lowered and "no error" not in lowered:
                self.log.flush()
                raise SpiceError(f"ngspice: {line.strip()} (after: {text.splitlines()[0]})")
        return lines

    def values(self, text, names):
        """Run control lines that echo 'name value' and return the values by name."""
        found = {}
        for line in self.command(text):
            fields = line.split()
            if len(fields) >= 2 and fields[0] in names:
                found[fields[0]] = [float(v) for v in fields[1:]]
        missing = [name for name in names if name not in found]
        if missing:
            raise SpiceError(f"ngspice printed no value for {', '.join(missing)}")
        return found

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            pass
        self.process.wait(timeout=60)
        self.log.close()
