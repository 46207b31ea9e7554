import pathlib
import subprocess
import sys
import textwrap

import pytest

CASES = pathlib.Path(__file__).parent / "cases"
ROOT = pathlib.Path(__file__).parent.parent


def in_new_process(body):
    """libngspice keeps one circuit state a process, so each case runs alone."""
    script = "from fumir.spice import Session, SpiceError\n" + textwrap.dedent(body)
    return subprocess.run([sys.executable, "-c", script], cwd=ROOT, capture_output=True, text=True, timeout=120)


def test_corner_of_an_rc():
    done = in_new_process(f"""
        import numpy as np
        session = Session()
        session.source("{CASES / 'rc_ok.sp'}")
        session.command("run")
        f = np.real(session.vector("frequency"))
        h = np.abs(session.vector("v(b)"))
        corner = np.interp(1 / np.sqrt(2), h[::-1], f[::-1])
        print(round(corner / 1e3))
    """)
    assert done.returncode == 0, done.stderr
    assert abs(int(done.stdout.split()[-1]) - 159) <= 3


def test_unknown_subcircuit_fails():
    done = in_new_process(f"""
        session = Session()
        try:
            session.source("{CASES / 'rc_unknown_subckt.sp'}")
            session.command("run")
        except SpiceError as error:
            print("failed:", error)
    """)
    assert "failed:" in done.stdout


def test_subcircuit_defined_twice_fails():
    done = in_new_process(f"""
        session = Session()
        try:
            session.source("{CASES / 'subckt_twice.sp'}")
            session.command("run")
        except SpiceError as error:
            print("failed:", error)
    """)
    assert "failed:" in done.stdout and "redefinition" in done.stdout


def test_truncated_deck_fails():
    done = in_new_process(f"""
        session = Session()
        try:
            session.source("{CASES / 'rc_truncated.sp'}")
            session.command("run")
            session.vector("v(b)")
        except SpiceError as error:
            print("failed:", error)
    """)
    assert "failed:" in done.stdout


def test_missing_vector_fails():
    done = in_new_process(f"""
        session = Session()
        session.source("{CASES / 'rc_ok.sp'}")
        session.command("run")
        try:
            session.vector("v(nowhere)")
        except SpiceError as error:
            print("failed:", error)
    """)
    assert "failed:" in done.stdout


def test_missing_deck_fails():
    done = in_new_process("""
        session = Session()
        try:
            session.source("/nonexistent/deck.sp")
        except SpiceError as error:
            print("failed:", error)
    """)
    assert "failed:" in done.stdout


def test_bench_outside_signoff_fails():
    from fumir.bench import BenchError, Environment
    with pytest.raises(BenchError):
        Environment({})


def test_pin_takes_every_one_of_many_changes():
    done = in_new_process(f"""
        from fumir.bench import PinDriver
        session = Session()
        session.source("{CASES / 'pin_steps.sp'}")
        pin = PinDriver(session, "level", 0.0)
        misses = 0
        for step in range(60):
            now = session.now() if step else 0.0
            pin.set(now, float(step + 1))
            session.stop_at(now + 20e-9)
            session.command("run" if step == 0 else "resume")
            misses += abs(session.vector("v(level)")[-1] - (step + 1)) > 1e-3
        print("misses", misses)
    """)
    assert done.returncode == 0, done.stderr
    assert done.stdout.split()[-1] == "0"
