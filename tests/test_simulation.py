"""Tests of the benches' shared simulation module: the kit's standard cells, figures and wiring."""
import sys
import threading
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bench import simulation  # noqa: E402
from bench.simulation import BenchError  # noqa: E402


# kit standard cells

LIBRARY = """* a two-cell library
.subckt cell_a A Y VGND VPWR
X0 Y A VGND VGND nfet w=1 l=0.15
.ends
* between the cells
.subckt cell_b A Y VGND VPWR
X0 Y A VPWR VPWR pfet w=2 l=0.15
X1 Y A VGND VGND nfet w=1 l=0.15
.ends
"""


@pytest.fixture
def library(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(LIBRARY)
    return path


def test_standard_cells_of_a_known_library_in_the_order_asked(library):
    text = simulation.standard_cells(["cell_b", "cell_a"], library)
    assert text == (".subckt cell_b A Y VGND VPWR\nX0 Y A VPWR VPWR pfet w=2 l=0.15\nX1 Y A VGND VGND nfet w=1 l=0.15\n"
                    ".ends\n.subckt cell_a A Y VGND VPWR\nX0 Y A VGND VGND nfet w=1 l=0.15\n.ends")
    assert "between the cells" not in text and text.count(".ends") == 2


def test_standard_cells_refuses_an_unknown_cell(library):
    with pytest.raises(BenchError):
        simulation.standard_cells(["cell_a", "nokit_buf_2"], library)


def test_standard_cells_refuses_a_missing_library(tmp_path):
    with pytest.raises(BenchError):
        simulation.standard_cells(["cell_a"], tmp_path / "none.spice")


@pytest.mark.parametrize("garbled", [
    LIBRARY.replace(".ends\n* between", "* between", 1),
    LIBRARY.replace(".subckt cell_b A Y VGND VPWR\n", "", 1),
    LIBRARY.rstrip().rsplit("\n", 1)[0],
    LIBRARY.replace(".subckt cell_b", ".subckt cell_a", 1),
    LIBRARY.replace(".subckt cell_a A Y VGND VPWR", ".subckt", 1),
    "* no cells at all\n",
])
def test_standard_cells_refuses_a_garbled_library(tmp_path, garbled):
    path = tmp_path / "garbled.spice"
    path.write_text(garbled)
    with pytest.raises(BenchError):
        simulation.standard_cells(["cell_a"], path)


def test_two_threads_reading_the_cells_at_once_get_the_same_text(library, monkeypatch):
    # The first reader waits inside its fill for a second one, which the lock must hold out,
    # so the library is read once.
    barrier = threading.Barrier(2)
    read = simulation.read_cell_library
    calls = []

    def slow_read(path):
        calls.append(path)
        try:
            barrier.wait(timeout=1)
        except threading.BrokenBarrierError:
            pass
        return read(path)

    monkeypatch.setattr(simulation, "read_cell_library", slow_read)
    monkeypatch.setattr(simulation, "_cell_libraries", {})
    texts, errors = [None, None], []

    def reader(k):
        try:
            texts[k] = simulation.standard_cells(["cell_a", "cell_b"], library)
        except Exception as error:  # noqa: BLE001
            errors.append(error)

    threads = [threading.Thread(target=reader, args=(k,)) for k in range(2)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert not errors and len(calls) == 1
    assert texts[0] == texts[1] == simulation.read_cell_library(library)["cell_a"] + "\n" + \
        simulation.read_cell_library(library)["cell_b"]


def test_the_kits_buffer_is_read_whole():
    text = simulation.standard_cells(["sky130_fd_sc_hd__buf_2"])
    assert text.startswith(".subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X\n")
    assert text.endswith("\n.ends") and text.count(".subckt") == 1


def test_standard_cells_come_from_the_decks_own_list(tmp_path):
    deck = "\n".join(["title", f".include {simulation.ROOT}/spice/divider_chain.sp",
                      f".include {simulation.ROOT}/bench/logic_cosim.sp",
                      "Xtie 0 0 vdd vdd high low sky130_fd_sc_hd__conb_1", ".control", ".endc", ".end"])
    text = simulation.localize_standard_cells(deck, tmp_path)
    cells = (tmp_path / "standard_cells.sp").read_text()
    names = sorted(set(simulation.STANDARD_CELL.findall(cells)))
    assert names == ["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__clkbuf_1",
                     "sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__conb_1"]
    assert "sky130_fd_sc_hd.spice" not in text
    assert "sky130_fd_sc_hd.spice" not in (tmp_path / "local_logic_cosim.sp").read_text()
    assert ".include standard_cells.sp" in text


def test_unknown_standard_cell_fails(tmp_path):
    deck = "title\nXbad a b sky130_fd_sc_hd__nocell_7\n.end"
    with pytest.raises(simulation.BenchError):
        simulation.localize_standard_cells(deck, tmp_path)



def test_cells_read_whole_from_every_thread(tmp_path, monkeypatch):
    from concurrent.futures import ThreadPoolExecutor
    library = tmp_path / "cells.spice"
    library.write_text("".join(f".subckt cell_{k} a y\nR1 a y 1k\n.ends\n" for k in range(3000)))
    monkeypatch.setattr(simulation, "_cell_libraries", {})
    names = [f"cell_{k}" for k in range(3000)]
    with ThreadPoolExecutor(8) as pool:
        counts = list(pool.map(lambda _: simulation.standard_cells(names, library).count(".ends"), range(32)))
    assert counts == [3000] * 32


def test_missing_kit_library_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(simulation, "STANDARD_CELLS", tmp_path / "nokit.spice")
    monkeypatch.setattr(simulation, "_cell_libraries", {})
    with pytest.raises(simulation.BenchError):
        simulation.standard_cells(["cell_a"])


# printed figures

def test_printed_reads_every_value_under_its_name():
    output = "q_a_fc = 1.5\nq_b_fc = 2.5\nq_a_fc = -3e-2\nq_a_fc_extra = 9\n"
    assert simulation.printed(output, "q_a_fc") == [1.5, -0.03]


def test_printed_refuses_a_missing_or_garbled_figure():
    with pytest.raises(BenchError):
        simulation.printed("q_b_fc = 2\n", "q_a_fc")
    with pytest.raises(ValueError):
        simulation.printed("q_a_fc = nonsense\n", "q_a_fc")


def test_bits_are_least_significant_first_and_must_fit():
    assert simulation.bits("trim", 6, 5) == {"trim0": 0, "trim1": 1, "trim2": 1, "trim3": 0, "trim4": 0}
    with pytest.raises(BenchError):
        simulation.bits("trim", 32, 5)
    with pytest.raises(BenchError):
        simulation.bits("trim", -1, 5)


def test_load_average_gives_three_numbers():
    assert len([float(word) for word in simulation.load_average().split()]) == 3
