Static sweeps with mismatch
===========================

Without mismatch the static sweep of 631 points took 1.9 minutes. In
``signoff run``, with a mismatch draw for every device, most sweep points
fell back to dynamic gmin stepping. One sample finished in 7.3 minutes, and
most ran past 20 minutes. One sample abandoned the DC solution for a
transient operating point. The cause has not been found. Each static sample
now stops after 10 minutes, and the linearity rows stand in
``signoff/pending`` with the one finished sample's figures.
