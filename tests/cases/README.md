# Test cases

Inputs written for the tests of the project's measurements (not from elsewhere; files from
elsewhere would go in `tests/fixtures/`, and there are none). Each is small and hand-written.

- `wake_header.csv`, `wake_nan.csv`, `wake_four_columns.csv`: wake records that
  `benches/settle.py` must refuse (a text header line, a NaN sample, four columns where the
  wake bench writes eight); tests/test_settle.py.
- `ring_meas_ok.log`, `ring_meas_failed.log`: ngspice logs of a ring run, one with every
  figure and one whose frequency measurement failed, which `benches/spread.py` must refuse;
  tests/test_spread.py.
- `dies_ok.csv`, `dies_missing_frequency.csv`, `dies_unparsed.csv`, `dies_nan.csv`: dies' tables
  of the Monte Carlo (model/montecarlo.py's columns), one whole and three that must be refused (no
  f_sumwell_mhz column, a frequency written as words, a NaN frequency); tests/test_montecarlo.py.
- `vt_ok.log`, `vt_missing.log`: the Vt deck's printed lines (model/ringfit.py), one whole and one
  whose last vector was not printed; tests/test_ringfit.py.
- `r11_cells.spice`, `r11_range.sp`: a small hierarchy (a leaf with 1.8 V devices of three
  kinds, a 5 V, a 3.3 V native and a resistor; a parent that instantiates it twice with its
  nodes swapped; a cell left out) and a deck of the range bench's shape (two cases in a foreach
  loop), from which `benches/r11.py deck` writes its lines; tests/test_r11.py.
- `r11_run/`: a run folder as `signoff sim` leaves it (run.sp including the cells, run.log) with
  hand-written R11 lines of two cases whose worst is known (2.1 V, gate to body, case 2 at
  1.5 us); tests/test_r11.py garbles or shortens the log in a copy and the reader must refuse it.
