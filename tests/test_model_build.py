# ----------------------------------------------------------------------
# test_model_build.py   one Verilator build for each set of sources
# ----------------------------------------------------------------------

from stepfir import model_run

TOP = """module top;
    initial begin
        $display("built");
        $finish;
    end
endmodule
"""


def test_one_build_for_each_set_of_sources(tmp_path, monkeypatch):
    monkeypatch.setattr(model_run, "CACHE", tmp_path / "cache")
    source = tmp_path / "top.sv"
    source.write_text(TOP)
    first = model_run.build(tmp_path / "one", [source], "top")
    stamp = first.stat().st_mtime_ns
    # the same sources again: the first binary, not rebuilt
    again = model_run.build(tmp_path / "two", [source], "top")
    assert again == first
    assert again.stat().st_mtime_ns == stamp
    assert str(first) in (tmp_path / "two" / "verilator.log").read_text()
    # a changed source: a build of its own, the first one kept
    source.write_text(TOP.replace("built", "built again"))
    changed = model_run.build(tmp_path / "three", [source], "top")
    assert changed != first
    assert first.is_file() and changed.is_file()
