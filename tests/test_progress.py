import os

from dilinkscan import progress


def test_new_lines_follow_each_log(tmp_path):
    lane = tmp_path / "spec" / "lane" / "tt"
    model = tmp_path / "spec" / "model" / "ss"
    lane.mkdir(parents=True)
    model.mkdir(parents=True)
    seen = {}
    (lane / "command.log").write_text("# 10:00:01 deck lane started\nlane.bit_errors = 0\n# 10:00:0")
    (model / "command.log").write_text("# 10:00:02 deck edges started\n")
    assert progress.new_lines(tmp_path, seen) == [("lane/tt", "# 10:00:01 deck lane started"),
                                                  ("model/ss", "# 10:00:02 deck edges started")]
    assert progress.new_lines(tmp_path, seen) == []

    # the partly written line comes once it ends, and a figure or a comment without a time is left out
    with open(lane / "command.log", "a") as handle:
        handle.write("5 deck lane finished, ngspice CPU time 241 s\n# wall time: 12 s\n")
    assert progress.new_lines(tmp_path, seen) == [("lane/tt", "# 10:00:05 deck lane finished, ngspice CPU time 241 s")]

    # a log emptied by a new run is read from its start
    (model / "command.log").write_text("# 11:00:00 x\n")
    assert progress.new_lines(tmp_path, seen) == [("model/ss", "# 11:00:00 x")]


def test_stops_when_the_process_has_ended(tmp_path, capsys):
    (tmp_path / "a" / "b").mkdir(parents=True)
    (tmp_path / "a" / "b" / "command.log").write_text("# 09:00:00 deck started\n")
    pid = os.fork()
    if pid == 0:
        os._exit(0)
    os.waitpid(pid, 0)
    assert progress.main([str(tmp_path), "--pid", str(pid), "--every", "0.01"]) == 0
    assert capsys.readouterr().out == "a/b: 09:00:00 deck started\n"
