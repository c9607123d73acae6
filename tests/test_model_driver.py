import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_driver_against_a_fake_register_block(tmp_path):
    program = tmp_path / "driver_check"
    built = subprocess.run(["gcc", "-std=c99", "-Wall", "-Wextra", "-Werror", "-O1", f"-I{ROOT / 'sw'}",
                            "-o", str(program), str(ROOT / "tests" / "cases" / "model_driver_check.c"),
                            str(ROOT / "sw" / "skystrobe.c")], capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    done = subprocess.run([str(program)], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout
    assert done.stdout.strip().endswith("0 failures")
