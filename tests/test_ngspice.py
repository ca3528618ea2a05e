import pytest

from koltap import ngspice

RC = """rc step
v1 in 0 pulse(0 1 1n 10p 10p 100n 200n)
r1 in out 1k
c1 out 0 1p
.tran 10p 10n
.meas tran tau when v(out)=0.632 rise=1
.control
set wr_singlescale
set wr_vecnames
run
wrdata out.txt v(out)
.endc
.end
"""


def test_run_gives_the_time_constant(tmp_path):
    log = ngspice.run(RC, tmp_path, "rc")
    assert ngspice.values(log)["tau"] == pytest.approx(2e-9, rel=0.02)
    columns = ngspice.read_wrdata(tmp_path / "out.txt")
    assert columns["v(out)"][-1] == pytest.approx(1 - 2.718281828 ** -4.5, rel=0.02)


def test_run_fails_on_a_failed_measure(tmp_path):
    with pytest.raises(RuntimeError, match="failed"):
        ngspice.run(RC.replace("0.632", "1.5"), tmp_path, "rc")


def test_run_fails_on_an_unknown_model(tmp_path):
    with pytest.raises(RuntimeError):
        ngspice.run(RC.replace("c1 out 0 1p", "m1 out in 0 0 nomodel"), tmp_path, "bad")


def test_values_reads_and_refuses():
    assert ngspice.values("a = 1.5e-3\nnoise\n b=2\n") == {"a": 1.5e-3, "b": 2.0}
    with pytest.raises(RuntimeError):
        ngspice.values("nothing here")


def test_header_needs_its_variable(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(RuntimeError):
        ngspice.header()
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent.spice"))
    with pytest.raises(RuntimeError):
        ngspice.header()


def test_wrdata_refuses_garbled(tmp_path):
    (tmp_path / "w.txt").write_text("time v(a)\n0 1 2\n1 2 3\n")
    with pytest.raises(RuntimeError):
        ngspice.read_wrdata(tmp_path / "w.txt")
    with pytest.raises(RuntimeError):
        ngspice.read_wrdata(tmp_path / "missing.txt")


def test_values_reads_a_measure_with_its_window():
    found = ngspice.values("qrx                 =   -2.03510e-11 from=  1.00000e-09 to=  1.50000e-09\n")
    assert found == {"qrx": -2.0351e-11}
    with pytest.raises(RuntimeError):
        ngspice.values("qrx = -2e-11 something else\n")
