Skew bench short of windows after a late divider start
======================================================

1. Symptom
----------

In the sign-off run of the extracted block with split phase lines, slow
mismatch sample 2 printed an empty ``skew_meas_ps`` and its post script
gave no ``skew_ps``, so the row had no figure for that sample. The deck log
of

    signoff run signoff/apasync_mux.toml -j 2

showed ``meas tran fb3 ... failed!`` with the last B window closing at
10.545 ns, after the end of the run at 10.5 ns.

2. Cause
--------

In that sample the divider held its first phase for 1.75 ns after the
first commutation at 5.2 ns, so the first regular A window opened at
7.548 ns instead of about 7.0 ns. Three A windows and the three B windows
that follow them then need until 10.545 ns. The crossings of the regular
windows were unaffected (0.914 CVDD).

3. Fix
------

The skew bench runs to 11 ns. Three whole windows of each sub-DAC then
follow 6.5 ns even when the divider starts one period late.
