import time

from stofrac.measurements import runfolder


def test_the_signoff_folder_is_taken(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert runfolder.bench_folder("bench") == (tmp_path / "run").resolve()
    assert (tmp_path / "run").is_dir()


def test_a_run_by_hand_gets_a_new_folder(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setattr(runfolder, "ROOT", tmp_path)
    first, second = runfolder.bench_folder("bench"), runfolder.bench_folder("bench")
    assert first != second and first.parent == second.parent == tmp_path / "build"
    assert first.name.startswith("bench_")


def test_cpu_counts_this_process():
    start = time.process_time()
    sum(k * k for k in range(300_000))
    assert runfolder.cpu_seconds(start) > 0
