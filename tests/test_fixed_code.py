import numpy as np

from tools import fixed_code


def write_corner(folder, gains_db, code):
    folder.mkdir(parents=True)
    for index, gain in enumerate(gains_db):
        amplitude = 10 ** (gain / 20) / 2
        rows = [f"{f:.6e} 0 0 {amplitude:.9e} 0" for f in (2.43e9, 2.44e9, 2.45e9)]
        (folder / f"code_{index}.txt").write_text("frequency v(rfin) v(rfin) v(rfout) v(rfout)\n"
                                                    + "\n".join(rows) + "\n")
    (folder / "command.log").write_text(f"# kept_codes: {code}\ncode = {code}\nbest_code = 0\n")


def test_best_fixed_code_minimises_the_worst_loss():
    gains = {"a": [-0.1 * abs(code - 10) for code in range(32)],
             "b": [-0.1 * abs(code - 20) for code in range(32)]}
    code, loss = fixed_code.best_fixed(gains)
    assert code == 15
    assert abs(loss - 0.5) < 1e-9


def test_table_from_run_folders(tmp_path):
    rising = list(np.linspace(10, 11, 32))
    falling = rising[::-1]
    for corner, gains, code in (("tt", rising, 30), ("ss_hot", falling, 1),
                                ("ss_cold", rising, 31), ("ff_cold", falling, 0)):
        write_corner(tmp_path / "spec" / "startup" / corner, gains, code)
    text = fixed_code.table(tmp_path)
    assert "| tt | 30 | 0.032 dB | 31 |" in text
    assert "0.032 dB for the search" in text
    assert "0.516 dB for code 15" in text or "0.516 dB for code 16" in text
