# Jiatap

Jiatap is a Python library of layout primitives for the IHP SG13G2 process and the
blocks built from them. Every transistor is an instance of the kit's SG13_dev PCells,
placed on shared-diffusion strips, and every wire is drawn by the library's own track
router in `klayout.db`. The first primitive is `buffer_row`, a row of inverting
current-starved delay stages, starved on both edges, with identical tap straps, built at
4, 16 and 32 stages. It is the delay line of the fine stage of a coarse-fine time-based
ADC (a 5-bit delay-line TDC), which comes later. Beside it stand a common-centroid current
mirror (1:1, 1:4 and the trim mirror), an interdigitated differential pair (2, 4 and 8
fingers a side), an npn13G2 matched pair (Nx = 1, 2 and 4) and p+ substrate and n-well
rings at three sizes, with a geometric check that every ring is closed and contacted as
its generator promised.

## 1 Set-up and use

Two commands build and check everything on a fresh machine:

    make          # every layout (build/gds) and schematic netlist (build/xschem)
    make test     # the tests, the ring check, `signoff run` on every configuration, the second checks

`make test` makes its own Python environment in `build/venv` (numpy, scipy, klayout and
pytest from PyPI). Its second checks (`make secondcheck`) run after the sign-off and read
that run's logs and extracted netlists in `build/signoff/primitives`. The hand ratio of
`mirror_1x4`, the unit counts of the eight trim codes of `mirror_trim` at the three corners,
the summed drain capacitances of `diffpair_8` and the summed collector wiring of
`npn_pair_4` must agree with the bench figures, and a missing log or netlist fails. CI
runs `.ci/run`, which installs the Debian packages, calls `make test` and prints
`signoff/pending`.

The following tools must be on the machine. They are not Python packages.

| Tool | Used for |
|---|---|
| `klayout` 0.30 | running the generators with the kit's PCells (`klayout -zz -r`) |
| `xschem` 3.4 | netlisting the schematics with the kit's xschemrc |
| `ngspice` 45 | the benches, with the kit's `.spiceinit` |
| `magic` 8.3, `netgen` | extraction and LVS, called by `signoff` |
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification table |
| IHP SG13G2 PDK | under `$PDK_ROOT/ihp-sg13g2` |

## 2 Sign-off

`signoff` is the sign-off of this project. Its configurations are `signoff/NAME.toml`,
each including the locked `signoff/NAME.limits.toml`. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands
in `signoff/pending`, the list of what is not met or not built yet.
`signoff/primitives.toml` signs off the layout primitives. `signoff/tdc.toml` holds the
fine-stage TDC's rows, which are judged on the schematic until the block is laid out, so
its run ends in `SIGNOFF OPEN`.

The project's own checks use the same list. After the sign-off, `make test` sets the hand
estimate of every primitive's area beside the area that signoff reports and fails a cell
more than 10 % away. A cell that misses stands in `signoff/pending` as
`proof:area_estimate:CELL` with its ratio, and the check then fails if that cell no
longer misses or if its ratio moves by more than 1 %.

## 3 Layout

| Folder | Contents |
|---|---|
| `jiatap/` | `tech.py` (kit layers and rules), `pcell.py`, `route.py`, `cells.py` (cell families), `build.py`, `sim.py` (the studies' ngspice run step: corner header, one thread and one folder a run) |
| `jiatap/primitives/` | `row.py` (shared-diffusion strip), `buffer_row.py`, `mirror.py`, `diffpair.py`, `npn_pair.py`, `rings.py` |
| `jiatap/tdc/` | the fine-stage TDC: `sizing.py` (every size of the block from `measured.toml`, `python -m jiatap.tdc.sizing` prints it), `calibration.py` (trim table and calibrated codes), `settling.py` (bias settling times), `bisection.py` (round-based bisection over ngspice runs), `sampler_table.py` (sampler figures by corner and the hand aperture sigma), `stop_path.py` (the stop path table, offset and hold margin), `encoder.py` (the reference encoder), `taps.py` (thresholds, LSB, DNL, INL and hold margin of the `taps` bench), `encoder.py` (the reference encoder and its thermometer and single-bubble words), `netlist.py` (xschem netlists joined for a bench) |
| `jiatap/checks/` | `estimates.py` (hand estimates of the shared-diffusion area), `area.py` (estimate against the drawn and signed-off area), `ringcheck.py` (ring closure and contacts) |
| `xschem/` | stage and trim mirror symbols; the schematics written by `stage.py`, `rows.py` (with the row symbols), `mirrors.py`, `bias.py` (with its symbol), `logic.py` (sampler and flip-flop, with their symbols), `residue.py` (residue generator and its symbol), `encoder.py` (encoder and its symbol), `tdc.py` (the TDC top and its symbol), `diffpairs.py`, `npn_pairs.py` and `rings.py` |
| `benches/` | ngspice decks, the row and trim mirror benches, the TDC's `taps` bench (`taps.sp` with its post script `taps_post.py`), and the studies run by hand outside `make test` with their decks: the stage study, the trim study (`trim_study.py`), the ring oscillator check (`ring_study.py`), the sampler study (`sampler_study.py`), the stop path study (`stop_path_study.py`), the encoder study (`encoder_study.py`, with the decks written by `encoder_deck.py`) and the whole-block conversion from power-up (`tdc_study.py`) |
| `signoff/` | configurations, locked limits and the pending list |
| `tests/` | pytest tests, `cases/` (inputs written here), `faults/` (planted patches) |
| `doc/`, `runs/` | design review, block description and summaries of long runs |
