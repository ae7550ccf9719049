# apasync

apasync is a 6-bit, 2 GS/s two-way interleaved current-steering DAC for the
transmit equalizer of an optical-link SerDes on IHP SG13G2. Two 1 GS/s
sub-DACs are interleaved by an output commutator whose two phases are
re-timed on the same rising edge of the 2 GHz master clock by a
synchronizing gate array, so only one synchronizing gate and one last buffer
per phase can add skew. The headline figure is the interleaving image at
fs/2 - fout, which must stay at or below -40 dBc.

The design is hand-written SPICE on sg13_lv devices for a supply of 1.08 V
to 1.32 V and 0 °C to 100 °C.

## 1 Block diagram

The signal path is shown below.

```
 CK 2 GHz ─┬─► divider ──► (enables) ─┐
           └──── CK trunk ────────────► synchronizing array ─► last buffers ─► PHA, PHB (CVDD)
                                                                   │
                                         word clocks CKA, CKB, CKD ◄┘ (DVDD buffers)
 DA[5:0] ─► input register (CKA) ─► 3-to-7 decoder ─► retiming register (CKA) ─► drivers ─► cells ─┐ sub-DAC A
 DB[5:0] ─► input register (CKA) ─► 3-to-7 decoder ─► retiming register (CKB) ─► drivers ─► cells ─┤ sub-DAC B
 IREF ─► shared bias (VBN, VBC to both sub-DACs and the keep-alive cells)                          │
                                                commutator (8 switches) ◄──────────────────────────┘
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

## 2 Data interface

Both input registers capture on the rising edge of CKA, which is in phase
with the CKD output. The data source launches a word on the rising edge of
CKD and it is captured one CKD period later. The word captured on one edge
carries the even sample x[2n] in DA and the odd sample x[2n+1] that
follows it in DB. Sub-DAC A drives the output 1.5 ns after the capture
edge and sub-DAC B 2.0 ns after it, each for 500 ps. Sub-DAC B holds its
decoded bits in a second register on CKA before they are retimed on CKB,
so its decoder has a whole word period at every corner.

| Parameter                                  | Value                 |
|--------------------------------------------|-----------------------|
| capture edge of DA and DB                  | CKA rising, in phase with CKD |
| data change in the benches                 | 4.39 ns + n ns, between CKD edges of either divider phase |
| latency, capture to output window, DA      | 1.5 ns                |
| latency, capture to output window, DB      | 2.0 ns                |

## 3 Results

Settling, ramp error and skew come from the clean-clone `.ci/run` of
commit c1ac30f on 2026-12-23, power and the 0.9 GHz sequence from
`signoff sim signoff/apasync.toml power --corner CORNER` on the same day,
after the power bench's averaging window was mended. Every whole-circuit
bench simulates `apasync_mux` extracted from its layout and the other
blocks as schematics. The rows that are not met, and the parts not built
yet, stand in `signoff/pending`.

| Row (limit)                          | typ        | slow       | cold       | fast       | Source    |
|--------------------------------------|------------|------------|------------|------------|-----------|
| Settling to 0.5 LSB (400 ps)         | missed     | missed     | missed     | missed     | extracted mux |
| Ramp error (0.5 LSB)                 | see below  | see below  | 23.99 LSB  | see below  | extracted mux |
| Phase skew (2 ps), worst of 10       | met        | met        | 0.56 ps    | met        | extracted mux |
| 0.9 GHz sequence error (0.5 LSB)     | 0.56 LSB   | 7.49 LSB   | 14.79 LSB  | 0.10 LSB   | extracted mux |
| Power at 2 GS/s (60 mW)              | 41.7 mW    | 34.4 mW    | 34.2 mW    | 49.9 mW    | extracted mux |

The run printed its range for the rows it judged over several corners:
settling 476 to 501 ps with no corner met, ramp error 0.16 to 23.99 LSB
with three corners missed, and skew 0.0003 to 0.56 ps over 40 runs, the
worst at cold. INL, DNL and the full-scale match of both sub-DACs are met over 30
mismatch samples at typical in the same clean-clone run, on the analog path
at DC (schematic). Image, SFDR and the model agreement wait for the
real-number model. At slow sub-DAC B plays whole thermometer segments
late, because its decoded bits settle only about 200 ps before CKB. The
cold figure was not traced. In every window the dumped sub-DAC's node swing also kicks the phase
line that gates the connected sub-DAC (`doc/failures/top-phase-line-kick.rst`).

## 4 Use

Two commands set up and run everything on a fresh machine of this project's
kind. The main job plays the 0.9 GHz sine sequence through the whole circuit
at the typical corner:

    make main

The tests, with the whole sign-off:

    make check

`make check` runs the measurement tests with pytest and then
`signoff run` on every configuration in `signoff/`. `signoff` is a tool
this project needs and does not contain. Its last line gives the verdict,
and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every
failing item is listed in `signoff/pending`, which CI prints.

Single benches are run while designing with

    make sim BENCH=step CORNER=slow

## 5 Layout of the repository

| Folder          | Contents                                                    |
|-----------------|-------------------------------------------------------------|
| `spice/`        | the circuit, one block a file, and estimated wire loads     |
| `benches/`      | ngspice decks, their common harness and generated stimulus  |
| `apasync_meas/` | waveform measurements (crossings, skew, settling, linearity) |
| `apasync_bench/`| code sequences, stimulus writer and bench post scripts      |
| `signoff/`      | sign-off configuration, locked limits and the pending list  |
| `tests/`        | measurement tests; `tests/cases/` holds their input files   |
| `doc/`          | design review table, CPU time and design failure notes      |
