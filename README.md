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
carries the even sample x[2n] in DA and the odd sample x[2n-1] that
precedes it in DB. Sub-DAC B drives the output 1.0 ns after the capture
edge and sub-DAC A 1.5 ns after it, each for 500 ps.

| Parameter                                  | Value                 |
|--------------------------------------------|-----------------------|
| capture edge of DA and DB                  | CKA rising, in phase with CKD |
| data change in the benches                 | 4.39 ns + n ns, between CKD edges of either divider phase |
| latency, capture to output window, DB      | 1.0 ns                |
| latency, capture to output window, DA      | 1.5 ns                |

## 3 Results

The figures below come from single benches run with
`signoff sim signoff/apasync.toml BENCH --corner CORNER` on 2026-12-22, on
the schematic with estimated wire loads. Skew is the worst of 10 mismatch
samples; at typ, cold and fast it was taken before the word clock drivers
of `apasync_mux` were enlarged, at slow after. Every other figure is one
run without mismatch. The rows that are
not met, and the parts not built yet, stand in `signoff/pending`.

| Row (limit)                       | typ        | slow        | cold        | fast       | Source    |
|-----------------------------------|------------|-------------|-------------|------------|-----------|
| Full-scale current (7.84 to 8.16 mA) | 7.98 mA | 7.88 mA     | 7.90 mA     | 8.02 mA    | schematic |
| Differential swing (0.36 to 0.44 V)  | 0.401 V | 0.416 V     | 0.414 V     | 0.382 V    | schematic |
| Settling to 0.5 LSB (400 ps)      | 285 ps     | not settled | not settled | 230 ps     | schematic |
| Ramp error (0.5 LSB)              | 0.56 LSB   |             |             |            | schematic |
| Phase skew (2 ps), worst of 10    | 0.51 ps    | 1.27 ps     | 0.72 ps     | 0.37 ps    | schematic |
| Power at 2 GS/s (60 mW)           | 34.3 mW    |             |             |            | schematic |
| CK to phase crossing              | 187 ps     | 286 ps      | 282 ps      | 132 ps     | schematic |
| Phase crossing / CVDD             | 0.937      | 0.927       | 0.940       | 0.932      | schematic |

INL, DNL and the full-scale mismatch are judged over 30 mismatch samples.
One sample, from `signoff run` on a clean clone on 2026-12-22, gave INL
0.018 LSB (A) and 0.016 LSB (B), DNL 0.017 and 0.010 LSB and a full-scale
mismatch of 0.040 %. The other samples' DC sweeps fell back to gmin stepping
and did not finish, so these rows are pending. Image, SFDR and the model
agreement wait for the real-number model. Settling at slow and cold misses because the dumped
sub-DAC's switch gates move about 420 ps after the crossing that dumps it,
which leaves under 80 ps before that sub-DAC joins the output.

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
