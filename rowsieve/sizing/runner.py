# ------------------------------------------------------------------------
# runner.py  parallel ngspice runs, one folder a worker
# ------------------------------------------------------------------------

import os
import queue
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from rowsieve.sizing import netlists, reader

FIGURES = {
    "butterfly": ("snm_mv",),
    "write_margin": ("margin_mv",),
    "read_current": ("read_ua",),
    "offset": ("offset_mv",),
}

# A run that hangs is stopped and raises, so a stuck simulation never
# stands in for a figure.
RUN_LIMIT_S = 1800


@dataclass
class Job:
    bench: str
    candidates: list
    count: int
    process: str
    temp: float
    vdd: float = 1.62
    mismatch: bool = False
    seed: int = 1
    tag: str = ""
    cpu_s: float = field(default=0.0, compare=False)


class Runner:
    def __init__(self, root, workers=4):
        self.root = Path(root)
        self.workers = workers
        self.folders = queue.Queue()
        for number in range(1, workers + 1):
            folder = self.root / f"worker_{number}"
            folder.mkdir(parents=True, exist_ok=True)
            self.folders.put(folder)
        self.cpu_s = 0.0
        self.runs = 0

    def _run(self, job):
        folder = self.folders.get()
        try:
            deck = netlists.deck(job.bench, folder, job.candidates, job.count, job.process,
                                 job.vdd, job.temp, job.mismatch, job.seed)
            output = folder / f"{job.bench}.out"
            with open(output, "w") as stream:
                process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=stream,
                                           stderr=subprocess.STDOUT)
                guard = threading.Timer(RUN_LIMIT_S, process.kill)
                guard.start()
                # wait4 reaps the child for its own CPU time, so Popen is told it has ended
                _, status, usage = os.wait4(process.pid, 0)
                guard.cancel()
                process.returncode = os.waitstatus_to_exitcode(status)
            job.cpu_s = usage.ru_utime + usage.ru_stime
            try:
                if process.returncode != 0:
                    raise reader.SimulatorOutputError(f"ngspice exited with {process.returncode}")
                return reader.read_file(output, FIGURES[job.bench], job.count)
            except reader.SimulatorOutputError as error:
                kept = self.root / "failed" / f"{job.tag or job.bench}_{int(time.time())}"
                kept.mkdir(parents=True, exist_ok=True)
                for path in folder.iterdir():
                    (kept / path.name).write_bytes(path.read_bytes())
                raise reader.SimulatorOutputError(f"{job.tag or job.bench}: {error} (kept in {kept})") from None
        finally:
            self.folders.put(folder)

    def run(self, jobs):
        """Run every job, four at a time, and return their figures in job order."""
        with ThreadPoolExecutor(max_workers=self.workers) as pool:
            results = list(pool.map(self._run, jobs))
        self.cpu_s += sum(job.cpu_s for job in jobs)
        self.runs += len(jobs)
        return results
