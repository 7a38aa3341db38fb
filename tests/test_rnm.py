import pytest

from dhole import rnm
from dhole.rnm import ModelError

TABLE = "# cycle phase_error_ps\n0 200.000\n1 191.484\n2 -3.250\n"


def test_source_list_follows_the_listing(tmp_path):
    (tmp_path / "model").mkdir()
    for name in ("z_math.sv", "a_model.sv"):
        (tmp_path / "model" / name).write_text("")
    (tmp_path / "model" / "sources.f").write_text("model/z_math.sv\n\n# top\n// also a comment\nmodel/a_model.sv\n")
    assert rnm.source_list("model/sources.f", tmp_path) == [tmp_path / "model" / "z_math.sv", tmp_path / "model" / "a_model.sv"]


@pytest.mark.parametrize("listing", [None, "", "# nothing\n", "model/missing.sv\n"])
def test_source_list_missing_or_empty_fails(tmp_path, listing):
    (tmp_path / "model").mkdir()
    if listing is not None:
        (tmp_path / "model" / "sources.f").write_text(listing)
    with pytest.raises(ModelError):
        rnm.source_list("model/sources.f", tmp_path)


def test_figures():
    assert rnm.figures("lock_time_us = 45.176\nnote: done\nfailures = 0\n") == {"lock_time_us": 45.176, "failures": 0.0}
    for text in ("lock_time_us = fail\n", "a = 1\na = 2\n", "a = nan\n"):
        with pytest.raises(ModelError):
            rnm.figures(text)


def test_step_errors_are_seconds_in_cycle_order():
    errors = rnm.step_errors("run\n" + TABLE + "done\n", 3)
    assert errors / 1e-12 == pytest.approx([200.0, 191.484, -3.25], rel=1e-9, abs=0)


@pytest.mark.parametrize("text", [TABLE.replace("# cycle phase_error_ps\n", ""), TABLE.replace("1 191", "3 191"),
                                  TABLE.replace("191.484", "x"), TABLE.replace("2 -3.250\n", "")])
def test_step_errors_garbled_fail(text):
    with pytest.raises(ModelError):
        rnm.step_errors(text, 3)


def test_icarus_runs_and_complaints(tmp_path):
    source = tmp_path / "probe.sv"
    source.write_text(
        "`timescale 1ps/1fs\n"
        "module probe;\n"
        "  real value;\n"
        "  initial begin\n"
        "    if (!$value$plusargs(\"value=%f\", value)) $fatal(1, \"no value\");\n"
        "    if (value < 0) $error(\"negative value %f\", value);\n"
        "    $display(\"twice = %f\", 2 * value);\n"
        "    $finish;\n"
        "  end\n"
        "endmodule\n")
    image = rnm.compile_bench(tmp_path, "probe", [source])
    assert rnm.figures(rnm.run_bench(image, {"value": 1.5}, "good"))["twice"] == pytest.approx(3.0, rel=1e-9, abs=0)
    with pytest.raises(ModelError):
        rnm.run_bench(image, {"value": -1.0}, "negative")
    with pytest.raises(ModelError):
        rnm.run_bench(image, {}, "missing")
    garbled = tmp_path / "garbled.vvp"
    garbled.write_text("not an image\n")
    with pytest.raises(ModelError):
        rnm.run_bench(garbled, {}, "garbled")
    (tmp_path / "broken.sv").write_text("module broken; initial begin $display(\"x\") end endmodule\n")
    with pytest.raises(ModelError):
        rnm.compile_bench(tmp_path, "broken", [tmp_path / "broken.sv"])
