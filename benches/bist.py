#!/usr/bin/env python3
"""Self-test controller bench in Icarus."""

import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONTROLLER = ROOT / "rtl" / "kunzite_bist.sv"
MODEL = ROOT / "model" / "kunzite_sram.sv"
FAULT_BENCH = ROOT / "benches" / "bist_tb.sv"
RESET_BENCH = ROOT / "benches" / "bist_reset_tb.sv"
TIMEOUT_S = 600

RESULT = re.compile(r"^result done=(\S+) pass=(\S+) fail=(\S+) cycles=(\d+) early=(\d+)\s*$", re.M)
RESET_RESULT = re.compile(
    r"^reset_result unknown=(\d+) samples=(\d+) done=(\S+) cycles=(\d+) wrong_in_reset=(\d+)\s*$", re.M)
SIMULATOR_ERROR = re.compile(r"VVP ERROR|^FATAL|^ERROR|^\S+:\d+: error", re.M | re.I)


class BenchError(Exception):
    pass


@dataclass
class Case:
    name: str
    kind: str
    settings: dict = field(default_factory=dict)

    @property
    def clean(self):
        return self.kind == "none"

    def plusargs(self):
        return [f"+kind={self.kind}"] + [f"+{key}={value}" for key, value in self.settings.items()]


# In the coupling cases, other_word and other_bit are the aggressor. The two idempotent
# couplings inside one word are masked by the solid background, since the victim is always
# written to the value that the aggressor forces. Bits 0 and 1 differ in 0101, bits 0 and 2 in 0011.
CASES = [
    Case("clean model", "none"),
    Case("stuck-at 0, word 5 bit 2", "stuck_at_0", {"word": 5, "bit": 2}),
    Case("stuck-at 1, word 63 bit 0", "stuck_at_1", {"word": 63, "bit": 0}),
    Case("stuck-at 0, word 0 bit 3", "stuck_at_0", {"word": 0, "bit": 3}),
    Case("transition up, word 17 bit 1", "transition_up", {"word": 17, "bit": 1}),
    Case("transition down, word 40 bit 3", "transition_down", {"word": 40, "bit": 3}),
    Case("address 9 also writes word 41", "address_extra_word", {"word": 9, "other_word": 41}),
    Case("addresses 22 and 23 reach word 23", "address_shared_word", {"word": 22, "other_word": 23}),
    Case("address 50 reaches no word", "address_no_word", {"word": 50}),
    Case("inversion coupling in word 12, bit 0 to bit 1", "coupling_inversion",
         {"word": 12, "bit": 1, "other_word": 12, "other_bit": 0}),
    Case("idempotent coupling in word 30, bit 0 rising sets bit 1", "coupling_idempotent_rise",
         {"word": 30, "bit": 1, "other_word": 30, "other_bit": 0, "value": 1}),
    Case("idempotent coupling in word 31, bit 0 rising sets bit 2", "coupling_idempotent_rise",
         {"word": 31, "bit": 2, "other_word": 31, "other_bit": 0, "value": 1}),
    Case("inversion coupling, word 3 bit 2 to word 60 bit 2", "coupling_inversion",
         {"word": 60, "bit": 2, "other_word": 3, "other_bit": 2}),
    Case("idempotent coupling, word 44 bit 1 falling clears word 20 bit 3", "coupling_idempotent_fall",
         {"word": 20, "bit": 3, "other_word": 44, "other_bit": 1, "value": 0}),
    Case("idempotent coupling, word 2 bit 0 rising clears word 57 bit 0", "coupling_idempotent_rise",
         {"word": 57, "bit": 0, "other_word": 2, "other_bit": 0, "value": 0}),
]


def check_clean_run(text, returncode, what):
    """Raise when the simulator failed or complained."""
    if returncode != 0:
        raise BenchError(f"{what}: vvp exited with {returncode}")
    match = SIMULATOR_ERROR.search(text)
    if match:
        line = text[match.start():].splitlines()[0]
        raise BenchError(f"{what}: simulator error: {line}")


def parse_result(text):
    """done, pass and fail as printed (0, 1, x or z), the cycles to done, and the rising edges
    at which pass or fail was up before done, from the fault bench's output."""
    found = RESULT.findall(text)
    if len(found) != 1:
        raise BenchError(f"expected one result line, found {len(found)}")
    done, passed, failed, cycles, early = found[0]
    for flag in (done, passed, failed):
        if flag not in ("0", "1", "x", "z"):
            raise BenchError(f"garbled flag {flag!r} in the result line")
    return {"done": done, "pass": passed, "fail": failed, "cycles": int(cycles), "early": int(early)}


def verdict(result):
    """PASS or FAIL as the controller reported it, or what went wrong."""
    if result["done"] != "1":
        return f"not done (done={result['done']})"
    if result["early"]:
        return f"pass or fail up before done at {result['early']} edges"
    flags = (result["pass"], result["fail"])
    if flags == ("1", "0"):
        return "PASS"
    if flags == ("0", "1"):
        return "FAIL"
    return f"pass={result['pass']} fail={result['fail']}"


def judge(case, result):
    """True when the controller's verdict is right for the case."""
    return verdict(result) == ("PASS" if case.clean else "FAIL")


def parse_reset(text):
    """Unknown output bits, samples, done, cycles and samples in reset with an output not low,
    from the reset test's output."""
    found = RESET_RESULT.findall(text)
    if len(found) != 1:
        raise BenchError(f"expected one reset_result line, found {len(found)}")
    unknown, samples, done, cycles, wrong = found[0]
    return {"unknown": int(unknown), "samples": int(samples), "done": done, "cycles": int(cycles),
            "wrong_in_reset": int(wrong)}


def compile_bench(bench, output, sources):
    command = ["iverilog", "-g2012", "-I", str(bench.parent), "-o", str(output.resolve()), str(bench)] + [str(path) for path in sources]
    for path in sources:
        if not Path(path).is_file():
            raise BenchError(f"{path} is missing")
    run = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    if run.returncode != 0:
        raise BenchError(f"iverilog failed on {bench.name}:\n{run.stdout}{run.stderr}")
    return output.resolve()


def simulate(image, plusargs, work):
    run = subprocess.run(["vvp", "-n", str(image)] + plusargs, capture_output=True, text=True,
                         timeout=TIMEOUT_S, cwd=work)
    return run.stdout + run.stderr, run.returncode


def run_cases(work, sources, cases=CASES):
    """Run every case and return the number of wrong verdicts and whether every run was clean."""
    image = compile_bench(FAULT_BENCH, work / "bist_tb.vvp", sources)
    failures = 0
    broken = False
    for number, case in enumerate(cases, start=1):
        try:
            text, returncode = simulate(image, case.plusargs(), work)
            (work / f"case_{number:02d}.log").write_text(text)
            check_clean_run(text, returncode, case.name)
            result = parse_result(text)
            outcome = f"{verdict(result)} after {result['cycles']} cycles"
            right = judge(case, result)
        except (BenchError, subprocess.TimeoutExpired) as error:
            outcome = f"run failed ({error})"
            right = False
            broken = True
        expected = "PASS" if case.clean else "FAIL"
        status = "ok" if right else ("false alarm" if case.clean else "missed")
        print(f"case {number}/{len(cases)} {case.name}: {outcome}, expected {expected}, {status}", flush=True)
        failures += not right
    return failures, broken


def run_reset(work, sources):
    """The reset test's counts; raises when its run is incomplete."""
    image = compile_bench(RESET_BENCH, work / "bist_reset_tb.vvp", sources)
    text, returncode = simulate(image, [], work)
    (work / "reset.log").write_text(text)
    check_clean_run(text, returncode, "reset test")
    result = parse_reset(text)
    for line in text.splitlines():
        if line.startswith(("unknown output ", "output not low")):
            print(f"  {line}")
    if result["done"] != "1":
        raise BenchError(f"the reset test's run did not reach done (done={result['done']})")
    if result["samples"] < 1000:
        raise BenchError(f"the reset test took only {result['samples']} samples")
    print(f"reset test: {result['samples']} samples over {result['cycles']} cycles after the second release, "
          f"{result['unknown']} unknown output bits, {result['wrong_in_reset']} samples in reset "
          "with an output not low", flush=True)
    return result


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "bist").resolve()
    work.mkdir(parents=True, exist_ok=True)
    sources = [CONTROLLER, MODEL]
    ok = True

    # Fault cases
    print(f"bist: {len(CASES)} cases in {work}", flush=True)
    try:
        failures, broken = run_cases(work, sources)
        print(f"failures = {failures}")
        ok = not broken
    except (BenchError, subprocess.TimeoutExpired) as error:
        print(f"bist: fault bench failed: {error}", file=sys.stderr)
        ok = False

    # Reset test
    print("bist: reset test", flush=True)
    try:
        result = run_reset(work, sources)
        print(f"unknown_outputs = {result['unknown']}")
        if result["wrong_in_reset"]:
            raise BenchError(f"an output was not low in reset at {result['wrong_in_reset']} samples")
    except (BenchError, subprocess.TimeoutExpired) as error:
        print(f"bist: reset test failed: {error}", file=sys.stderr)
        ok = False

    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
