import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def project(tmp_path, logic_body=None, reset_body=None, meter=None):
    """A copy of the runner beside stand-in sources; real ones where a body is None."""
    for folder in ("tb", "rtl", "model"):
        (tmp_path / folder).mkdir()
    shutil.copy(ROOT / "tb" / "run.sh", tmp_path / "tb" / "run.sh")
    shutil.copy(ROOT / "model" / "epiqr_model.sv", tmp_path / "model" / "epiqr_model.sv")
    (tmp_path / "model" / "params_tt.txt").write_text((ROOT / "model" / "params_tt.txt").read_text())
    (tmp_path / "rtl" / "phase_meter.sv").write_text(
        meter if meter is not None else (ROOT / "rtl" / "phase_meter.sv").read_text())
    for bench, body in (("logic", logic_body), ("reset", reset_body)):
        source = tmp_path / "tb" / f"{bench}_tb.sv"
        if body is None:
            shutil.copy(ROOT / "tb" / f"{bench}_tb.sv", source)
        else:
            source.write_text(f"module {bench}_tb;\n  initial begin\n{body}\n    $finish;\n  end\nendmodule\n")
    return tmp_path


def run(folder, bench, environment=None):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    env.update(environment or {})
    return subprocess.run([shutil.which("bash"), str(folder / "tb" / "run.sh"), bench],
                          capture_output=True, text=True, env=env, timeout=120)


def printing(*lines):
    return "\n".join(f'    $display("{line}");' for line in lines)


def test_figures_pass_through(tmp_path):
    folder = project(tmp_path, logic_body=printing("failures = 2", "code_err_deg = 1.250"))
    result = run(folder, "logic")
    assert result.returncode == 0, result.stderr
    assert "failures = 2" in result.stdout.splitlines()
    assert "code_err_deg = 1.250" in result.stdout.splitlines()
    assert (folder / "build" / "logic" / "logic.log").exists()


def test_signoff_folder_is_used(tmp_path):
    folder = project(tmp_path, reset_body=printing("x_outputs = 0"))
    result = run(folder, "reset", {"SIGNOFF_DIR": str(tmp_path / "run")})
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "run" / "reset.vvp").exists()
    assert not (folder / "build").exists()


@pytest.mark.parametrize("lines", [
    ("failures = 0",),
    ("code_err_deg = 0.5",),
    ("failures = 0", "code_err_deg = nan"),
    ("failures = 0x", "code_err_deg = 0.5"),
    ("failures = 0", "code_err_deg = 0.5", "failures = 3"),
    ("failures = 0", "code_err_deg ="),
])
def test_missing_or_garbled_figure_fails(tmp_path, lines):
    folder = project(tmp_path, logic_body=printing(*lines))
    result = run(folder, "logic")
    assert result.returncode != 0
    assert "run.sh:" in result.stderr


def test_fatal_after_the_figures_fails(tmp_path):
    body = printing("x_outputs = 0") + '\n    $fatal(1, "stopped");'
    result = run(project(tmp_path, reset_body=body), "reset")
    assert result.returncode != 0


def test_compile_error_fails(tmp_path):
    folder = project(tmp_path, reset_body=printing("x_outputs = 0"), meter="module phase_meter(;\nendmodule\n")
    result = run(folder, "reset")
    assert result.returncode != 0
    assert "iverilog failed" in result.stderr


def test_missing_source_fails(tmp_path):
    folder = project(tmp_path, logic_body=printing("failures = 0", "code_err_deg = 0.5"))
    (folder / "model" / "epiqr_model.sv").unlink()
    assert run(folder, "logic").returncode != 0


def test_unknown_bench_fails(tmp_path):
    assert run(project(tmp_path), "flow").returncode != 0


def test_wrong_kit_fails(tmp_path):
    folder = project(tmp_path, reset_body=printing("x_outputs = 0"))
    kit = tmp_path / "pdk"
    (kit / "nokit").mkdir(parents=True)
    result = run(folder, "reset", {"PDK_ROOT": str(kit)})
    assert result.returncode != 0
    assert "sg13g2_udp.v" in result.stderr


def test_missing_simulator_fails(tmp_path):
    folder = project(tmp_path, reset_body=printing("x_outputs = 0"))
    tools = tmp_path / "bin"
    tools.mkdir()
    for tool in ("dirname", "mkdir", "grep", "cat"):
        (tools / tool).symlink_to(shutil.which(tool))
    result = run(folder, "reset", {"PATH": str(tools)})
    assert result.returncode != 0
    assert "iverilog is not on PATH" in result.stderr


# the reset test itself, on the meter and on a meter with its frame left unreset
def figure(stdout, name):
    values = [line.split(" = ")[1] for line in stdout.splitlines() if line.startswith(f"{name} = ")]
    assert len(values) == 1
    return int(values[0])


def test_reset_test_on_the_meter(tmp_path):
    result = run(project(tmp_path), "reset")
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "x_outputs") == 0


def test_reset_test_finds_an_unreset_frame(tmp_path):
    meter = (ROOT / "rtl" / "phase_meter.sv").read_text()
    assert meter.count("frame      <= '0;") == 1
    folder = project(tmp_path, meter=meter.replace("frame      <= '0;", ""))
    result = run(folder, "reset")
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "x_outputs") > 1000
