* ==============================================================================
* apasync_subdac.sp            1 GS/s sub-DACs, 3 unary and 3 binary bits
* ==============================================================================

.include apasync_array.sp

* Both input registers capture on CKA. Sub-DAC A retimes on the next CKA
* edge, so its decoder has the whole 1 ns period. Sub-DAC B retimes on CKB,
* only 500 ps after CKA, which is too little for a register and the decoder
* at the slow corner. B therefore holds its decoded bits in a register on
* the next CKA edge, and its path to CKB is one clock-to-output and one
* setup. B plays its word 500 ps after A's.

* ------------------------------------------------------------------------------
* Sub-DAC A
* ------------------------------------------------------------------------------
.subckt apasync_subdac_a D5 D4 D3 D2 D1 D0 CKI CKR NODEP NODEN VBN VBC DVDD VSS

* input register
xinput5         D5     CKI    bit5        open5        DVDD VSS apasync_register
xinput4         D4     CKI    bit4        open4        DVDD VSS apasync_register
xinput3         D3     CKI    bit3        open3        DVDD VSS apasync_register
xinput2         D2     CKI    bit2        open2        DVDD VSS apasync_register
xinput1         D1     CKI    bit1        open1        DVDD VSS apasync_register
xinput0         D0     CKI    bit0        open0        DVDD VSS apasync_register

* decoder
xdecoder        bit5 bit4 bit3 bit2 bit1 bit0
+               therm1 therm2 therm3 therm4 therm5 therm6 therm7 lsb2 lsb1 lsb0
+               DVDD VSS apasync_decoder

* retiming register
xretime_therm1  therm1       CKR    on_therm1   off_therm1   DVDD VSS apasync_register
xretime_therm2  therm2       CKR    on_therm2   off_therm2   DVDD VSS apasync_register
xretime_therm3  therm3       CKR    on_therm3   off_therm3   DVDD VSS apasync_register
xretime_therm4  therm4       CKR    on_therm4   off_therm4   DVDD VSS apasync_register
xretime_therm5  therm5       CKR    on_therm5   off_therm5   DVDD VSS apasync_register
xretime_therm6  therm6       CKR    on_therm6   off_therm6   DVDD VSS apasync_register
xretime_therm7  therm7       CKR    on_therm7   off_therm7   DVDD VSS apasync_register
xretime_lsb2    lsb2         CKR    on_lsb2     off_lsb2     DVDD VSS apasync_register
xretime_lsb1    lsb1         CKR    on_lsb1     off_lsb1     DVDD VSS apasync_register
xretime_lsb0    lsb0         CKR    on_lsb0     off_lsb0     DVDD VSS apasync_register

* cells and switches
xarray
+ on_therm1 off_therm1 on_therm2 off_therm2 on_therm3 off_therm3 on_therm4 off_therm4
+ on_therm5 off_therm5 on_therm6 off_therm6 on_therm7 off_therm7 on_lsb2 off_lsb2
+ on_lsb1 off_lsb1 on_lsb0 off_lsb0
+ NODEP NODEN VBN VBC DVDD VSS apasync_array

.ends apasync_subdac_a

* ------------------------------------------------------------------------------
* Sub-DAC B
* ------------------------------------------------------------------------------
.subckt apasync_subdac_b D5 D4 D3 D2 D1 D0 CKI CKR NODEP NODEN VBN VBC DVDD VSS

* input register
xinput5         D5     CKI    bit5        open5        DVDD VSS apasync_register
xinput4         D4     CKI    bit4        open4        DVDD VSS apasync_register
xinput3         D3     CKI    bit3        open3        DVDD VSS apasync_register
xinput2         D2     CKI    bit2        open2        DVDD VSS apasync_register
xinput1         D1     CKI    bit1        open1        DVDD VSS apasync_register
xinput0         D0     CKI    bit0        open0        DVDD VSS apasync_register

* decoder
xdecoder        bit5 bit4 bit3 bit2 bit1 bit0
+               therm1 therm2 therm3 therm4 therm5 therm6 therm7 lsb2 lsb1 lsb0
+               DVDD VSS apasync_decoder

* decoded-bit register
xheld_therm1  therm1 CKI    held_therm1  idle_therm1  DVDD VSS apasync_register
xheld_therm2  therm2 CKI    held_therm2  idle_therm2  DVDD VSS apasync_register
xheld_therm3  therm3 CKI    held_therm3  idle_therm3  DVDD VSS apasync_register
xheld_therm4  therm4 CKI    held_therm4  idle_therm4  DVDD VSS apasync_register
xheld_therm5  therm5 CKI    held_therm5  idle_therm5  DVDD VSS apasync_register
xheld_therm6  therm6 CKI    held_therm6  idle_therm6  DVDD VSS apasync_register
xheld_therm7  therm7 CKI    held_therm7  idle_therm7  DVDD VSS apasync_register
xheld_lsb2    lsb2   CKI    held_lsb2    idle_lsb2    DVDD VSS apasync_register
xheld_lsb1    lsb1   CKI    held_lsb1    idle_lsb1    DVDD VSS apasync_register
xheld_lsb0    lsb0   CKI    held_lsb0    idle_lsb0    DVDD VSS apasync_register

* retiming register
xretime_therm1  held_therm1  CKR    on_therm1   off_therm1   DVDD VSS apasync_register
xretime_therm2  held_therm2  CKR    on_therm2   off_therm2   DVDD VSS apasync_register
xretime_therm3  held_therm3  CKR    on_therm3   off_therm3   DVDD VSS apasync_register
xretime_therm4  held_therm4  CKR    on_therm4   off_therm4   DVDD VSS apasync_register
xretime_therm5  held_therm5  CKR    on_therm5   off_therm5   DVDD VSS apasync_register
xretime_therm6  held_therm6  CKR    on_therm6   off_therm6   DVDD VSS apasync_register
xretime_therm7  held_therm7  CKR    on_therm7   off_therm7   DVDD VSS apasync_register
xretime_lsb2    held_lsb2    CKR    on_lsb2     off_lsb2     DVDD VSS apasync_register
xretime_lsb1    held_lsb1    CKR    on_lsb1     off_lsb1     DVDD VSS apasync_register
xretime_lsb0    held_lsb0    CKR    on_lsb0     off_lsb0     DVDD VSS apasync_register

* cells and switches
xarray
+ on_therm1 off_therm1 on_therm2 off_therm2 on_therm3 off_therm3 on_therm4 off_therm4
+ on_therm5 off_therm5 on_therm6 off_therm6 on_therm7 off_therm7 on_lsb2 off_lsb2
+ on_lsb1 off_lsb1 on_lsb0 off_lsb0
+ NODEP NODEN VBN VBC DVDD VSS apasync_array

.ends apasync_subdac_b
