# ---------------------------------------------------------------------------
# jobs.py: thin pool for Magic and ngspice runs
# ---------------------------------------------------------------------------

import os
import shutil
import subprocess
import time
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from threadpoolctl import threadpool_limits


class JobError(Exception):
    pass


@dataclass
class Job:
    folder: Path
    command: list
    outputs: list = field(default_factory=list)     # files the job must leave
    log: str = "run.log"


def worker_count():
    value = os.environ.get("ENFRINGE_JOBS")
    if value:
        if not value.isdigit() or int(value) < 1:
            raise JobError(f"ENFRINGE_JOBS must be a positive count, not {value!r}")
        return int(value)
    return len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else (os.cpu_count() or 1)


def require_tool(name):
    path = shutil.which(name)
    if not path:
        raise JobError(f"{name} is not on PATH")
    return path


def ngspice_job(folder, deck, log, start):
    """A batch ngspice run of `deck` that takes the start-up file `start` from its own
    folder, whatever start-up file the caller's environment names (signoff's benches
    name their own), so that make run and a bench rerun read the cells in one mode."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text(start)
    return Job(folder, ["env", f"SPICE_USERINIT_DIR={folder.resolve()}", require_tool("ngspice"), "-b", deck],
               log=log)


def run_one(job):
    """Run a job in its own folder; raise naming the folder when it fails."""
    folder = Path(job.folder)
    log = folder / job.log
    with open(log, "w") as handle:
        result = subprocess.run(job.command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise JobError(f"{folder}: {' '.join(map(str, job.command))} exited {result.returncode} (see {log})")
    missing = [name for name in job.outputs if not (folder / name).is_file()]
    if missing:
        raise JobError(f"{folder}: missing output {', '.join(missing)} (see {log})")
    return folder


class Progress:
    """Prints done of total and the elapsed time at every tenth of a long list."""

    def __init__(self, total, label, steps=10):
        self.total, self.label, self.steps = total, label, steps
        self.start = time.monotonic()
        self.done = 0

    def step(self):
        self.done += 1
        if self.done == self.total or self.done * self.steps // self.total > (self.done - 1) * self.steps // self.total:
            print(f"{self.label}: {self.done} of {self.total} done, {time.monotonic() - self.start:.0f} s", flush=True)


def run_all(jobs, workers=None, label="jobs"):
    """Run every job, one folder each; the first failure is raised after all finish."""
    workers = workers or worker_count()
    errors = []
    progress = Progress(len(jobs), label)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_one, job) for job in jobs]
        for future in as_completed(futures):
            progress.step()
            try:
                future.result()
            except JobError as error:
                errors.append(str(error))
    if errors:
        raise JobError(f"{len(errors)} of {len(jobs)} jobs failed; first: {errors[0]}")


def one_blas_thread():
    """Limit the worker's BLAS to one thread: a pool already has a process per core,
    and threads on top of it share the same cores."""
    threadpool_limits(limits=1)


def map_calls(function, items, workers=None, label=None):
    """function(item) for every item on a process pool of one BLAS thread each, results
    in item order; one worker or one item runs in this process."""
    workers = workers or worker_count()
    progress = Progress(len(items), label or function.__name__.strip("_"))
    if workers == 1 or len(items) <= 1:
        results = []
        for item in items:
            results.append(function(item))
            progress.step()
        return results
    results = [None] * len(items)
    with ProcessPoolExecutor(max_workers=workers, initializer=one_blas_thread) as pool:
        futures = {pool.submit(function, item): number for number, item in enumerate(items)}
        for future in as_completed(futures):
            results[futures[future]] = future.result()
            progress.step()
    return results
