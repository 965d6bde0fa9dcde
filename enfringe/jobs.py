# ---------------------------------------------------------------------------
# jobs.py: thin pool for Magic and ngspice runs
# ---------------------------------------------------------------------------

import os
import shutil
import subprocess
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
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


def run_all(jobs, workers=None):
    """Run every job, one folder each; the first failure is raised after all finish."""
    workers = workers or worker_count()
    errors = []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_one, job) for job in jobs]
        for future in futures:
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


def map_calls(function, items, workers=None):
    """function(item) for every item on a process pool of one BLAS thread each, results
    in item order; one worker or one item runs in this process."""
    workers = workers or worker_count()
    if workers == 1 or len(items) <= 1:
        return [function(item) for item in items]
    with ProcessPoolExecutor(max_workers=workers, initializer=one_blas_thread) as pool:
        return list(pool.map(function, items))
