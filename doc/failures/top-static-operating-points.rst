Static transfer from operating points
=====================================

The first static bench set each register's state with ``.ic`` lines that
depended on the code, and changed the code with ``alterparam`` and
``reset``. Every reset re-read the whole netlist, about 4 s, and each
operating point then needed some 300 Newton iterations, so 128 points took
over 20 minutes a sample. A DC sweep with every register held through 10 ohm
ran into gmin stepping at every point, because each new code flipped many
latches in one step.

The fix sweeps the code in tenths and moves every held level linearly from
one whole code to the next, so each point starts close to its solution. The
sweep reads only the whole codes, and the summed voltage across the holds,
which is zero when each register holds its level by itself, is checked there.
