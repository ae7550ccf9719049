Decoded bits late for the retiming register of sub-DAC B
========================================================

1. Symptom
----------

At the slow corner the sub-DAC testbench (``signoff sim benches/blocks.toml
subdac --corner slow -j 2``, 2026-12-23) takes 297 ps from CKI to the last
decoded bit and measures 152 ps of register setup, 449 ps against the
budget of 350 ps. CKR follows CKI by 458 ps at the pins of this testbench,
so therm5 to therm7 are captured late and their gates cross 243 ps to 275 ps
after CKR, against 180 ps to 187 ps for the other thermometer segments. At
cold the sum is 457 ps. At typical it is 288 ps and at fast 195 ps.

2. Cause
--------

The path from CKI to a settled master has six stages, and at the slow corner
each takes 40 ps to 130 ps. Read from the waveform at slow, bit5 crosses half
DVDD 95 ps after CKI, b5n 89 ps later, therm7 113 ps later through the NOR
with two PMOS in series, the master of its register 129 ps later and the
master buffer 41 ps after that. A register whose slave follows its master
buffers has a setup time of about the time those buffers take to settle,
and they must be strong because they drive the switch driver after the
clock. The first-cut register, run in the same testbench at slow, needs
442 ps of setup for falling data.

These were tried in checks of the input registers, decoder and retiming
masters at slow, without a net gain of more than 20 ps: decoder sizings from
half to twice the present ones, AND-type outputs as an inverted NAND, a
skewed b5n inverter, a 4 um input pass (setup 139 ps, but the decoder 13 ps
slower) and lighter master buffers. A decoder of one stage fed with the
complemented register outputs (openK) gave 311 ps to the last decoded bit,
because its gates then stack three devices.

3. Fix
------

Not fixed in this cut. The figure is about 100 ps over its budget at slow
and cold and within it at typical and fast. Sub-DAC B captures every segment
at slow, but three of them switch up to 90 ps late. A later cut gave
sub-DAC B a register of its decoded bits on CKA, so its decoder is no
longer on the path to CKB (``subdac-b-decoded-register.rst``).
