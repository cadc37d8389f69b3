from okemix import mim_sweep


def test_worst_case_in_either_order(cases):
    worst, base, tank = mim_sweep.read(cases / "mim_sweep" / "sweep_1.0" / "spec" / "values.csv")
    assert worst["ss_cold"] == 13.5
    assert worst["ff_hot"] == 13.2
    assert base["ss_cold"] == 9.5
    assert tank["tt"] == 3.75e8


def test_table_names_each_scale(cases, capsys):
    assert mim_sweep.main([str(cases / "mim_sweep" / "sweep_1.0")]) == 0
    out = capsys.readouterr().out
    assert "| 1.0 | ss_cold | 13.50 | 9.50 | 360.0 |" in out


def test_missing_corner_or_run_fails(cases, capsys):
    assert mim_sweep.main([str(cases / "mim_sweep" / "sweep_0.976")]) != 0
    assert mim_sweep.main([str(cases / "mim_sweep" / "sweep_1.012")]) != 0
