"""An ngspice run driven through its pipe: the transient pauses at set times, the bench measures what has been
simulated so far and decides whether to go on, and the run resumes from where it paused."""

import re
import resource
import subprocess

from .measure import RUN_FAILED as FAILED
MEASURED = re.compile(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)")


class PipeError(RuntimeError):
    pass


class PipeRun:
    def __init__(self, folder, name, text):
        self.folder, self.name = folder, name
        (folder / f"{name}.sp").write_text(text)
        self.log = []
        self.count = 0
        self.started = False
        self.cpu_s = None
        self.before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=folder, stdin=subprocess.PIPE,
                                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        except OSError as error:
            raise PipeError(f"ngspice cannot be started: {error}") from error
        self.command("")

    def command(self, text):
        """Send lines to ngspice and return what it printed in answer, up to a marker echoed after them."""
        self.count += 1
        marker = f"@@{self.name}_{self.count}"
        try:
            self.process.stdin.write(f"{text}\necho {marker}\n" if text else f"echo {marker}\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError) as error:
            self.close()
            raise PipeError(f"ngspice run {self.name} stopped taking commands: {error}") from error
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.close()
                raise PipeError(f"ngspice run {self.name} ended in the middle of a command: "
                                f"{''.join(lines[-3:]).strip() or 'no output'}")
            if line.strip() == marker:
                break
            # the transient's own progress lines carry nothing the bench reads
            if not line.lstrip().startswith("Reference value"):
                lines.append(line)
        answer = "".join(lines)
        self.log.append(answer)
        bad = [line for line in FAILED.findall(answer) if "osdi" not in line.lower()]
        if bad:
            raise PipeError(f"ngspice run {self.name}: {'; '.join(bad[:3])}")
        return answer

    def run_until(self, pause, step, stop):
        """Simulate until the first time point after pause, of a transient that would end at stop."""
        if pause >= stop:
            raise PipeError(f"a pause at {pause * 1e9:.3f} ns lies at or after the end, {stop * 1e9:.3f} ns")
        if self.started:
            self.command(f"delete all\nstop when time > {pause:.6e}\nresume")
        else:
            self.command(f"stop when time > {pause:.6e}\ntran {step} {stop:.6e} 0 {step}")
            self.started = True

    def run_to_end(self):
        if not self.started:
            raise PipeError(f"ngspice run {self.name} has not started")
        self.command("delete all\nresume")

    def measure(self, name, expression):
        """Value of one ngspice measure over what has been simulated so far. The name must not be a node's,
        because the measure's result replaces the vector of that name."""
        answer = self.command(f"meas tran {name} {expression}")
        for found, value in MEASURED.findall(answer):
            if found.lower() == name.lower():
                return float(value)
        raise PipeError(f"ngspice run {self.name}: measure {name} ({expression}) gave no value: {answer.strip()}")

    def last_time(self):
        answer = self.command("print time[length(time)-1]")
        match = re.search(r"=\s*([-+0-9.eE]+)", answer)
        if not match:
            raise PipeError(f"ngspice run {self.name}: no simulated time in '{answer.strip()}'")
        return float(match.group(1))

    def finish(self, wave, saved):
        """Write the saved vectors, end ngspice and check its log."""
        self.command(f"wrdata {wave} {' '.join(saved)}\nrusage totaltime")
        self.close()
        if self.process.returncode != 0:
            raise PipeError(f"ngspice run {self.name} exited with {self.process.returncode}")
        if not (self.folder / wave).exists():
            raise PipeError(f"ngspice run {self.name} wrote no {wave}")
        return self.cpu_s

    def close(self):
        if self.cpu_s is not None:
            return
        try:
            if self.process.poll() is None:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            pass
        rest, _ = self.process.communicate()
        self.log.append(rest or "")
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu_s = (after.ru_utime - self.before.ru_utime) + (after.ru_stime - self.before.ru_stime)
        (self.folder / f"{self.name}.log").write_text("".join(self.log))
