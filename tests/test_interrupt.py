import os
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

from shallowsupply import cli
from shallowsupply.spice import runner
from shallowsupply.spice.runner import Failure, Job, Runner, RunError

CASES = Path(__file__).parent / "cases" / "runner"
SOURCE = Path(runner.__file__).resolve().parents[2]
LOOP = (CASES / "loop.sp").read_text()


@pytest.fixture
def started(monkeypatch):
    runner.ngspice_version()
    processes = []

    class Kept(subprocess.Popen):
        def __init__(self, *args, **options):
            super().__init__(*args, **options)
            self.environment = options.get("env")
            processes.append(self)

    monkeypatch.setattr(runner.subprocess, "Popen", Kept)
    return processes


def once_started(processes, count, action):
    # polled a bounded number of times, and the action is taken even if the runs never start, which fails the test
    def wait():
        for attempt in range(3000):
            if len(processes) >= count:
                break
            time.sleep(0.01)
        action()

    threading.Thread(target=wait, daemon=True).start()


def loops(count):
    return [Job(f"loop {index}", LOOP, (), ("half",)) for index in range(count)]


@pytest.fixture
def interruptible():
    # a shell that starts this run in the background sets SIGINT to be ignored, and nohup SIGHUP, which ngspice
    # would inherit, so the usual dispositions are put back
    previous = signal.signal(signal.SIGINT, signal.default_int_handler), signal.signal(signal.SIGHUP, signal.SIG_DFL)
    yield
    signal.signal(signal.SIGINT, previous[0])
    signal.signal(signal.SIGHUP, previous[1])


def _default_sigint():
    signal.signal(signal.SIGINT, signal.SIG_DFL)


def kept_nothing(build):
    return not (build / "failed").exists() and not list((build / "cache").rglob("*.json"))


# interrupt of the main thread

@pytest.mark.spice
def test_interrupt_ends_every_run_and_starts_no_more(tmp_path, started, interruptible):
    runs = Runner(tmp_path, 2, progress=False)
    once_started(started, 2, lambda: os.kill(os.getpid(), signal.SIGINT))
    with pytest.raises(KeyboardInterrupt):
        runs.run(loops(3))
    assert [process.returncode for process in started] == [-signal.SIGKILL] * 2
    assert kept_nothing(tmp_path)
    assert (runs.made, runs.hits) == (0, 0)


def test_interrupt_is_one_line_and_exit_130(tmp_path, capsys, monkeypatch):
    from shallowsupply.cells import characterise

    def interrupted(args):
        raise KeyboardInterrupt

    monkeypatch.setattr(characterise, "command", interrupted)
    listing = tmp_path / "cells.txt"
    listing.write_text("INVx1\n")
    assert cli.main(["characterise", "--cells", str(listing), "--flavour", "L", "-o", str(tmp_path / "out")]) == 130
    assert capsys.readouterr().err == "shallowsupply: interrupted\n"


# signal to ngspice alone

@pytest.mark.spice
@pytest.mark.parametrize("sent", ["SIGINT", "SIGTERM", "SIGHUP"])
def test_run_ended_by_a_signal_leaves_no_log(tmp_path, started, sent, interruptible):
    once_started(started, 1, lambda: started[0].send_signal(getattr(signal, sent)))
    with pytest.raises(RunError, match=f"loop 0: ngspice ended by {sent}"):
        Runner(tmp_path, 1, progress=False).run(loops(1))
    assert kept_nothing(tmp_path)


@pytest.mark.spice
def test_crash_of_ngspice_is_a_failure_with_its_log(tmp_path, started):
    once_started(started, 1, lambda: started[0].send_signal(signal.SIGSEGV))
    found = Runner(tmp_path, 1, progress=False).run(loops(1))[0]
    assert isinstance(found, Failure) and found.reason == f"ngspice exited {-signal.SIGSEGV}"
    assert found.log.is_file()


# Ctrl-C at a terminal, which signals the whole process group

def _interrupt_once_running(tmp_path, arguments):
    """Starts the command on two workers and sends Ctrl-C to its process group once both workers have a deck."""
    build, log = tmp_path / "build", tmp_path / "stderr.txt"
    command = [sys.executable, "-m", "shallowsupply.cli", "--build", str(build), "-j", "2", *arguments]
    with log.open("w") as stderr:
        child = subprocess.Popen(command, stderr=stderr, env=dict(os.environ, PYTHONPATH=str(SOURCE)),
                                 start_new_session=True, preexec_fn=_default_sigint)
        for attempt in range(6000):
            if len(list(build.glob("runs/*/w*/deck.sp"))) == 2 or child.poll() is not None:
                break
            time.sleep(0.01)
        os.killpg(child.pid, signal.SIGINT)
        child.wait()
    return child, log.read_text()


@pytest.mark.spice
def test_ctrl_c_during_characterise(tmp_path, small_flow):
    listing = tmp_path / "cells.txt"
    listing.write_text("INVx1\n")
    build = tmp_path / "build"
    child, text = _interrupt_once_running(tmp_path, ["characterise", "--cells", str(listing), "--flavour", "L",
                                                     "-o", str(tmp_path / "out")])
    assert child.returncode == 130, text
    assert text.splitlines()[-1] == "shallowsupply: interrupted" and "Traceback" not in text
    assert not (build / "failed").exists()
    assert not (tmp_path / "out").exists()
    with pytest.raises(ProcessLookupError):
        os.killpg(child.pid, 0)


@pytest.mark.spice
def test_each_run_is_one_thread(tmp_path, started, monkeypatch):
    monkeypatch.setenv("OMP_NUM_THREADS", "8")
    once_started(started, 1, lambda: started[0].kill())
    with pytest.raises(RunError, match="ended by SIGKILL"):
        Runner(tmp_path, 1, progress=False).run(loops(1))
    assert started[0].environment["OMP_NUM_THREADS"] == "1"


def test_interrupt_of_fit_devices_leaves_the_old_fit(tmp_path, monkeypatch, capsys):
    from shallowsupply.devices import fit

    folder = tmp_path / "devices"
    folder.mkdir()
    for name in ("TT.json", "TT.md"):
        (folder / name).write_text(f"{name} of an earlier fit\n")

    # the interrupt comes once the card is read and the first runs are asked for
    def interrupted(self, jobs):
        raise KeyboardInterrupt

    monkeypatch.setattr(fit.Runner, "run_all", interrupted)
    assert cli.main(["--build", str(tmp_path), "fit-devices"]) == 130
    assert capsys.readouterr().err.endswith("shallowsupply: interrupted\n")
    assert sorted(path.name for path in folder.iterdir()) == ["TT.json", "TT.md", "cards"]
    for name in ("TT.json", "TT.md"):
        assert (folder / name).read_text() == f"{name} of an earlier fit\n"


@pytest.mark.spice
def test_ctrl_c_during_fit_devices(tmp_path):
    folder = tmp_path / "build" / "devices"
    folder.mkdir(parents=True)
    for name in ("TT.json", "TT.md"):
        (folder / name).write_text(f"{name} of an earlier fit\n")
    child, text = _interrupt_once_running(tmp_path, ["fit-devices"])
    assert child.returncode == 130, text
    assert text.splitlines()[-1] == "shallowsupply: interrupted" and "Traceback" not in text
    assert sorted(path.name for path in folder.iterdir()) == ["TT.json", "TT.md", "cards"]
    for name in ("TT.json", "TT.md"):
        assert (folder / name).read_text() == f"{name} of an earlier fit\n"
