Word alignment in the whole-circuit benches
===========================================

The first post script took the capture edge of word 0 as the first CKA edge
after a fixed CK edge. CKA follows its CK edge by about 0.44 ns at typical,
so the edge that really captured word 0 came before that time, and the
settling figures read one word late: up steps never settled and down steps
settled in zero time. The post scripts now find the launch of word 0 from
the first change of DA5 at the pin and take the first CKA edge after it,
which is what the input registers do.
