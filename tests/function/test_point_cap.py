#!/usr/bin/env python3
"""Self-test of the time-point cap of tests/function/sim.py (a transient is bounded by a count,
never by seconds): an RC deck that takes N time points passes with a cap of N + 1 (just
inside) and with sim.point_cap(); a cap of N (just past) must stop it with the SimError that
names the cap.  Run folder: build/function/selftest/point_cap.

usage: tests/function/test_point_cap.py      exit 1 when the cap does not hold
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sim  # noqa: E402

RUN = os.path.join(sim.ROOT, "build", "function", "selftest", "point_cap")
TSTOP, MAXSTEP = 100e-9, 1e-9
DECK = ["* point-cap self-test: a pulse into an RC", "V1 in 0 pulse(0 1 1n 1n 1n 20n 40n)",
        "R1 in out 1k", "C1 out 0 1p", ".control", "tran 0.1n 100n 0 1n",
        "wrdata points.txt v(out)", ".endc"]


def run(cap):
    """(passed, message, time points written)"""
    try:
        sim.run(RUN, DECK, max_points=cap)
    except sim.SimError as e:
        return False, str(e), None
    with open(os.path.join(RUN, "points.txt")) as f:
        return True, "", sum(1 for _ in f)


def main():
    os.makedirs(RUN, exist_ok=True)
    cap = sim.point_cap(TSTOP, MAXSTEP)
    ok, msg, n = run(cap)
    if not ok:
        print(f"test_point_cap: FAIL, the deck stopped at point_cap() = {cap}: {msg}")
        sys.exit(1)
    failures = []
    inside, _, _ = run(n + 1)
    past, msg, _ = run(n)
    if not inside:
        failures.append(f"a cap of {n + 1} (the run takes {n} points) stopped the run")
    if past or f"cap of {n} time points" not in msg:
        failures.append(f"a cap of {n} (the run takes {n} points) did not stop it with the "
                        f"cap's message (got: {msg or 'a pass'})")
    if failures:
        print("test_point_cap: FAIL: " + "; ".join(failures))
        sys.exit(1)
    print(f"test_point_cap: the run takes {n} time points: passes at point_cap() = {cap} and at "
          f"{n + 1}, stopped at {n} ({msg.split(': ', 1)[1][:60]}...)")


if __name__ == "__main__":
    main()
