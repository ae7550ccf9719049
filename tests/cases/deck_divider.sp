* ==============================================================================
* deck_divider.sp              resistor divider part for the deck tests
* ==============================================================================
vsupply top    0      1.2
rupper  top    mid    1k
rlower  mid    0      1k

.control
op
set wr_vecnames
wrdata divider.txt v(mid)
.endc
