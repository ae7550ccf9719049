# apasync

apasync is a 6-bit, 2 GS/s two-way interleaved current-steering DAC for the
transmit equalizer of an optical-link SerDes on IHP SG13G2. Two 1 GS/s
sub-DACs are interleaved by an output commutator whose two phases are
re-timed on the same rising edge of the 2 GHz master clock by a
synchronizing gate array, so only one synchronizing gate and one last buffer
per phase can add skew. The headline figure is the interleaving image at
fs/2 - fout, which must stay at or below -40 dBc.

The design is hand-written SPICE on sg13_lv devices for a supply of 1.08 V
to 1.32 V and 0 °C to 100 °C. AVDD, DVDD and CVDD must be held at the
same level, as at every corner of section 4.

The supplies were split only in step runs
(`signoff sim signoff/apasync.toml step`) on commit e038ce9 on
2026-12-25. With DVDD at 1.08 V and AVDD and CVDD at 1.32 V at the fast
corner, run with the benches' CVDD sources moved to the AVDD level, the
launched steps at the sample centres read 0.56 LSB from their fitted line
against 0.5 LSB, and the full scale was 8.185 mA against at most 8.16 mA.
The opposite split at slow gave no figure, because the step command checks
the static transfer's phases against DVDD. With DVDD and CVDD together at
the other end of the range from AVDD, at fast and at slow, every row of
the step bench was met.

## 1 Block diagram

The signal path is shown below.

```
 CK 2 GHz ─┬─► divider ──► (enables) ─┐
           └──── CK trunk ────────────► synchronizing array ─► last buffers ─► PHA, PHBD / PHB, PHAD (CVDD)
                                                                   │
                                         word clocks CKA, CKB, CKD ◄┘ (DVDD buffers)
 DA[5:0] ─► input register (CKA) ─► 3-to-7 decoder ─► retiming register (CKA) ─► drivers ─► cells ─┐ sub-DAC A
 DB[5:0] ─► input register (CKA) ─► 3-to-7 decoder ─► retiming register (CKB) ─► drivers ─► cells ─┤ sub-DAC B
 IREF ─► shared bias (VBN, VBC to both sub-DACs and the keep-alive cells)                          │
                         commutator (8 switches, 4 neutralizing MIMs) ◄────────────────────────────┘
                                OUTP/OUTN (50 Ω on die) ◄──┴──► DUMPP/DUMPN (25 Ω replica loads)
```

Each block is one subcircuit in `spice/`. The blocks are listed in the
following table.

| Block              | File                        | Contents                                                    |
|--------------------|-----------------------------|-------------------------------------------------------------|
| `apasync_bias`     | `spice/apasync_bias.sp`     | cascoded NMOS reference for VBN and VBC                     |
| `apasync_cell`     | `spice/apasync_cell.sp`     | one 127 µA unit source with its cascode                     |
| `apasync_switch`   | `spice/apasync_switch.sp`   | NMOS switch pair with an interlocked driver                 |
| `apasync_decoder`  | `spice/apasync_decoder.sp`  | static CMOS 3-to-7 decoder, delay-matched binary bits       |
| `apasync_register` | `spice/apasync_register.sp` | static master-slave flip-flop                               |
| `apasync_subdac`   | `spice/apasync_subdac.sp`   | 7 unary cells of 8 units, binary 4, 2, 1, registers         |
| `apasync_mux`      | `spice/apasync_mux.sp`      | divider, synchronizing array, last buffers, commutator      |
| `apasync_load`     | `spice/apasync_load.sp`     | 50 Ω terminations and 25 Ω replica loads                    |
| `apasync`          | `spice/apasync.sp`          | top level, keep-alive cells, on-die decoupling              |

## 2 Ports

The ports of `apasync` are listed in the following table. Every digital
port swings between VSS and the supply named beside it.

| Port       | Direction    | Description                                                  |
|------------|--------------|--------------------------------------------------------------|
| CK         | input, CVDD  | master clock, 2 GHz, only rising edges are used              |
| RSTN       | input, CVDD  | divider reset, active low, fast edge needed (below)          |
| DA[5:0]    | input, DVDD  | even-sample word, binary, DA5 the MSB                        |
| DB[5:0]    | input, DVDD  | odd-sample word, binary, DB5 the MSB                         |
| CKD        | output, DVDD | 1 GHz word clock for the data source, about 64 fF in the benches (section 3) |
| IREF       | input        | 100 µA reference current into the pin                        |
| OUTP, OUTN | output       | differential current output, 50 Ω on die to AVDD each, OUTN - OUTP rising with the code |
| AVDD       | supply       | bias, current cells, terminations and replica loads          |
| DVDD       | supply       | registers, decoders, switch drivers and word clocks          |
| CVDD       | supply       | divider, synchronizing array and last buffers                |
| VSS        | ground       | common to all supplies                                       |

IREF sets the unit current, so the full scale of 8 mA and the swing of
0.4 V in section 4 scale with it. The benches feed it from AVDD through an
ideal 100 µA source.

The divider has no start-up circuit of its own, and the state with both
phases low is left only by RSTN (`doc/failures/mux-reset-release-race.rst`).
RSTN must therefore be held low after the supplies are up, with CK
running, and released with CK running. It clears the divider at once, and
its release reaches the divider through two flip-flops on CK, which must
first take in its low level. The benches start with the supplies up and
RSTN low, raise CK first at 0.2 ns and release RSTN at 1.45 ns, after three
rising edges of CK. No shorter reset and no other release time was run.

RSTN must be driven with an edge as fast as that of the benches' driver
(`bench_driver` in `benches/common/stimulus.sp`: 50 Ω into a 4/2 µm and a
16/8 µm inverter). A slow edge picks up CK through the block's wiring and
can leave the reset flip-flops metastable: driven from a kit
sg13g2_buf_2, the divider was seen to stay stopped, with both phases low,
at the cold corner after power-up.

## 3 Data interface

Both input registers capture on the rising edge of CKA, which is in phase
with the CKD output. The data source launches a word on the rising edge of
CKD and it is captured one CKD period later. The word captured on one edge
carries the even sample x[2n] in DA and the odd sample x[2n+1] that
follows it in DB. Sub-DAC A drives the output 1.5 ns after the capture
edge and sub-DAC B 2.0 ns after it, each for 500 ps. Sub-DAC B holds its
decoded bits in a second register on CKA before they are retimed on CKB,
so its decoder has a whole word period at every corner.

The benches launch every word from twelve kit `sg13g2_dfrbp_1`
flip-flops clocked by CKD, on a rail of their own at the DVDD level, with
30 fF of wire on CKD and 20 fF on each data pin, so CKD carries about
64 fF (2.8 fF a clock input in the kit's typical Liberty file). The table
below gives the interface timing from the step bench of the run named in
section 4, whose records read the bench's 500 ps CK within 0.037 ps to
0.160 ps.

| Parameter                                  | Value                 |
|--------------------------------------------|-----------------------|
| capture edge of DA and DB                  | CKA rising            |
| launch edge of DA and DB                   | CKD rising, 31 ps, 48 ps, 47 ps and 21 ps after CKA at typical, slow, cold and fast |
| CKD low time at DVDD/2, least              | 346 ps at slow, 344 ps at cold |
| CKD fall, 20 % to 80 %, slowest            | 42 ps at slow, 38 ps at cold |
| least low pulse of the kit flip-flop at that fall | 244 ps at slow, 240 ps at cold (1.08 V, 125 °C library) |
| DA5 change to its capture edge, first word | 688 ps, 504 ps, 493 ps and 794 ps at typical, slow, cold and fast |
| D change of the launching flip-flops in the benches | half a word period before the launching CKD edge; first at 3.03 ns at typical, 4.70 ns at slow and cold, 3.94 ns at fast, then every 1 ns |
| latency, capture to output window, DA      | 1.5 ns                |
| latency, capture to output window, DB      | 2.0 ns                |

## 4 Results

Every figure below comes from `signoff run` of `signoff/apasync.toml` on
commit 18fb2db on 2026-12-25. Every whole-circuit bench simulates
`apasync_mux` extracted from its layout and the other blocks as
schematics, and launches its words from the kit flip-flops of section 3.
The static figures come from the analog path at DC, which holds no part of
`apasync_mux` but its commutator schematic. The rows that are not met, and
the parts not built yet, stand in `signoff/pending`. The table below gives
each row at each corner. Settling is read in the first window of a new code
against the mean of the fourth to seventh windows of that code, counted
from the first, at the same fraction of the window.

| Row (limit)                          | typ        | slow       | cold       | fast       | Source    |
|--------------------------------------|------------|------------|------------|------------|-----------|
| Settling to 0.5 LSB (400 ps)         | 121 ps     | 162 ps     | 151 ps     | 100 ps     | extracted mux |
| Full scale (7.84 mA to 8.16 mA)      | 8.043 mA   | 7.881 mA   | 7.991 mA   | 8.093 mA   | extracted mux |
| Swing (0.36 V to 0.44 V)             | 0.404 V    | 0.416 V    | 0.419 V    | 0.385 V    | extracted mux |
| Ramp error (0.5 LSB)                 | 0.34 LSB   | 0.64 LSB   | 0.27 LSB   | 0.15 LSB   | extracted mux |
| 0.9 GHz sequence error (0.5 LSB)     | 0.07 LSB   | 0.16 LSB   | 0.12 LSB   | 0.09 LSB   | extracted mux |
| Launched steps at the sample centres (0.5 LSB) | 0.34 LSB | 0.30 LSB | 0.25 LSB | 0.21 LSB | extracted mux |
| CKD low time over the kit flip-flop's least low pulse (50 ps) | 260 ps | 102 ps | 104 ps | 346 ps | extracted mux |
| Power at 2 GS/s (60 mW)              | 43.3 mW    | 35.7 mW    | 35.5 mW    | 52.0 mW    | extracted mux |
| Phase skew (2 ps), worst of 10       | 0.26 ps    | 0.56 ps    | 0.68 ps    | 0.19 ps    | extracted mux |
| CK spread of the step record (0.2 ps) | 0.037 ps  | 0.160 ps   | 0.121 ps   | 0.160 ps   | extracted mux |
| CK spread of the skew record (0.2 ps), worst of 10 | 0.059 ps | 0.052 ps | 0.031 ps | 0.043 ps | extracted mux |

The full scale is judged at typical and the power at typical; the other
corners are printed by the same benches. Over 30 mismatch samples at
typical the analog path at DC (schematic) gave at worst 0.033 LSB INL and
0.039 LSB DNL for sub-DAC A, 0.034 LSB and 0.028 LSB for sub-DAC B, and a
full-scale mismatch of 0.11 %, all met. The stretch skew of 0.5 ps is
missed at slow and cold. The skew of `signoff/apasync_mux.toml`, run on
the same drawing, signed off with the same worst samples to 0.001 ps.

A timing figure stands only on a record that reads the bench's own 500 ps
CK within 0.2 ps, so the step deck is capped at 2.5 ps
(`doc/failures/top-record-precision.rst`). The ramp and power benches
judge amplitudes at the sample centres and keep their 20 ps cap, and their
CK spread of 1.5 ps to 5.4 ps is printed but not held. The ramp is missed
at slow, where the first window after a 61-code wrap reads 0.64 LSB
(`doc/failures/top-ramp-attempts.rst`). Slow and cold differ only in
temperature, and cold reads 0.27 LSB. At typical the dumped sub-DAC's
kick was traced path by path and neutralized at its largest path
(`doc/failures/top-ramp-kick-trace.rst`). The dumped sub-DAC's switch
gates move 154 ps, 244 ps, 249 ps and 105 ps after the crossing at
typical, slow, cold and fast, within the plan's 250 ps, with 99 ps of
ordering margin at fast. At full scale the unit cascode sits 15 mV to
50 mV under the kit model's saturation voltage at slow and cold
(`doc/failures/analog-stack-benches.rst`). Image, SFDR and the model
agreement wait for the real-number model.

## 5 Use

Two commands set up and run everything on a fresh machine of this project's
kind. The main job plays the 0.9 GHz sine sequence through the whole circuit
at the typical corner:

    make main

The tests, with the whole sign-off:

    make check

Both install the Python packages of `requirements.txt` into a virtual
environment in `build/venv`, because a distribution's Python refuses pip,
and put it first on PATH, so the benches' `python3` is that environment's.
They need `python3` with its `venv` module (Debian's `python3-venv`),
`make`, `ngspice`, KLayout and the IHP SG13G2 PDK under `$PDK_ROOT`;
`.ci/run` installs the first three by apt where they are missing.

`make check` runs the measurement tests with pytest and then
`signoff run` on every configuration in `signoff/`. `signoff` is a tool
this project needs and does not contain. Its last line gives the verdict,
and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every
failing item is listed in `signoff/pending`, which CI prints.

Single benches are run while designing with

    make sim BENCH=step CORNER=slow

`make layout` draws `apasync_mux` into `build/layout/`, and `make picture`
makes `doc/apasync_mux.png` from that drawing. `make crossings` runs each
block's shortest bench at the range crossings that the sign-off corners
leave out (`doc/crossings.rst`).

## 6 Layout of the repository

| Folder          | Contents                                                    |
|-----------------|-------------------------------------------------------------|
| `spice/`        | the circuit, one block a file, and estimated wire loads     |
| `benches/`      | ngspice decks, their common harness and generated stimulus  |
| `apasync_meas/` | waveform measurements (crossings, skew, settling, linearity) |
| `apasync_bench/`| code sequences, stimulus writer and bench post scripts      |
| `signoff/`      | sign-off configuration, locked limits and the pending list  |
| `layout/`       | klayout.db script of `apasync_mux` and its picture script   |
| `tests/`        | measurement tests; `tests/cases/` holds their input files   |
| `doc/`          | design review, CPU time, crossings, failure notes, layout picture |
