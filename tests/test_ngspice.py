import os
import re
import subprocess

import pytest

from polnyq import ngspice

DECK = "* threads of one run\nr1 a 0 1k\n.control\nop\necho threads $num_threads\n.endc\n.end\n"


class RunError(Exception):
    pass


def threads(text):
    found = re.findall(r"(?m)^threads\s*(\S*)\s*$", text)
    if len(found) != 1:
        raise RunError(f"the deck printed {len(found)} threads lines")
    return found[0]


def test_runner_holds_ngspice_to_one_thread(tmp_path):
    (tmp_path / "threads.sp").write_text(DECK)
    done = ngspice.run("threads.sp", tmp_path, 60, RunError)
    assert done.returncode == 0, done.stderr
    assert threads(done.stdout + done.stderr) == "1"


def test_runner_replaces_a_stale_spiceinit(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=4\n")
    (tmp_path / "threads.sp").write_text(DECK)
    done = ngspice.run("threads.sp", tmp_path, 60, RunError)
    assert threads(done.stdout + done.stderr) == "1"


def test_without_the_runner_the_variable_is_unset(tmp_path):
    (tmp_path / "threads.sp").write_text(DECK)
    done = subprocess.run(["ngspice", "-b", "threads.sp"], capture_output=True, text=True, cwd=tmp_path,
                          timeout=60, env={"PATH": os.environ["PATH"], "HOME": str(tmp_path)})
    assert threads(done.stdout + done.stderr) == ""


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice.shutil, "which", lambda name: None)
    with pytest.raises(RunError, match="not on PATH"):
        ngspice.run("threads.sp", tmp_path, 60, RunError)


def test_garbled_output_is_refused():
    with pytest.raises(RunError):
        threads("threads 1\nthreads 1\n")
    with pytest.raises(RunError):
        threads("nothing here\n")
