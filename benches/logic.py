import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH_DIR = ROOT / "rtl" / "bench"
FAILURE_LINE = re.compile(r"^(FAIL |replica model: |watchdog: )")
SHOWN_FAILURES = 40
SHOWN_ERRORS = 20


class BenchError(RuntimeError):
    pass


def work_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on the PATH")
    return path


def run(command, log):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    return result


# COMPILE AND RUN
def simulate(top, folder):
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise BenchError("rtl/ holds no .sv file")
    image = folder / f"{top}.vvp"
    image.unlink(missing_ok=True)
    compiled = run([tool("iverilog"), "-g2012", "-I", str(BENCH_DIR), "-s", top, "-o", str(image),
                    *sources, str(BENCH_DIR / f"{top}.sv")], folder / f"{top}_compile.log")
    if compiled.returncode != 0 or not image.exists():
        errors = "\n".join(compiled.stderr.splitlines()[:SHOWN_ERRORS])
        raise BenchError(f"{top} does not compile (exit {compiled.returncode}), "
                         f"see {folder / (top + '_compile.log')}:\n{errors}")

    # the benches stop themselves after a fixed number of reference cycles
    ran = run([tool("vvp"), "-n", str(image)], folder / f"{top}.log")
    if ran.returncode != 0:
        errors = "\n".join((ran.stdout + ran.stderr).splitlines()[-SHOWN_ERRORS:])
        raise BenchError(f"{top} stopped with exit {ran.returncode}, see {folder / (top + '.log')}:\n{errors}")
    return ran.stdout.splitlines()


def figure(lines, name, top):
    found = [line for line in lines if line.split("=")[0].strip() == name]
    if len(found) != 1:
        raise BenchError(f"{top} printed {len(found)} '{name} =' lines, expected exactly one")
    match = re.fullmatch(rf"{name} = (\d+)", found[0].strip())
    if not match:
        raise BenchError(f"{top}: cannot read '{found[0].strip()}'")
    return int(match[1])


def main():
    folder = work_folder()
    try:
        lock_lines = simulate("lock_tb", folder)
        failures = figure(lock_lines, "failures", "lock_tb")
        reported = [line for line in lock_lines if FAILURE_LINE.match(line)]
        if len(reported) != failures:
            raise BenchError(f"lock_tb counts {failures} failures but printed {len(reported)} failure lines")

        reset_lines = simulate("reset_tb", folder)
        unknowns = figure(reset_lines, "reset_unknowns", "reset_tb")
    except BenchError as error:
        print(f"logic failed: {error}")
        return 1

    for line in reported[:SHOWN_FAILURES]:
        print(line)
    if len(reported) > SHOWN_FAILURES:
        print(f"note: {len(reported) - SHOWN_FAILURES} more failures in {folder / 'lock_tb.log'}")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
