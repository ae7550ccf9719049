* ==============================================================================
* apasync_subdac.sp            1 GS/s sub-DAC, 3 unary and 3 binary bits
* ==============================================================================

.subckt apasync_subdac D5 D4 D3 D2 D1 D0 CKI CKR NODEP NODEN VBN VBC DVDD VSS

* ------------------------------------------------------------------------------
* Input register
* ------------------------------------------------------------------------------
xinput5         D5     CKI    bit5        open5        DVDD VSS apasync_register
xinput4         D4     CKI    bit4        open4        DVDD VSS apasync_register
xinput3         D3     CKI    bit3        open3        DVDD VSS apasync_register
xinput2         D2     CKI    bit2        open2        DVDD VSS apasync_register
xinput1         D1     CKI    bit1        open1        DVDD VSS apasync_register
xinput0         D0     CKI    bit0        open0        DVDD VSS apasync_register

* ------------------------------------------------------------------------------
* Decoder
* ------------------------------------------------------------------------------
xdecoder        bit5 bit4 bit3 bit2 bit1 bit0
+               therm1 therm2 therm3 therm4 therm5 therm6 therm7 lsb2 lsb1 lsb0
+               DVDD VSS apasync_decoder

* ------------------------------------------------------------------------------
* Retiming register
* ------------------------------------------------------------------------------
xretime_therm1  therm1 CKR    on_therm1    off_therm1   DVDD VSS apasync_register
xretime_therm2  therm2 CKR    on_therm2    off_therm2   DVDD VSS apasync_register
xretime_therm3  therm3 CKR    on_therm3    off_therm3   DVDD VSS apasync_register
xretime_therm4  therm4 CKR    on_therm4    off_therm4   DVDD VSS apasync_register
xretime_therm5  therm5 CKR    on_therm5    off_therm5   DVDD VSS apasync_register
xretime_therm6  therm6 CKR    on_therm6    off_therm6   DVDD VSS apasync_register
xretime_therm7  therm7 CKR    on_therm7    off_therm7   DVDD VSS apasync_register
xretime_lsb2    lsb2   CKR    on_lsb2      off_lsb2     DVDD VSS apasync_register
xretime_lsb1    lsb1   CKR    on_lsb1      off_lsb1     DVDD VSS apasync_register
xretime_lsb0    lsb0   CKR    on_lsb0      off_lsb0     DVDD VSS apasync_register

* ------------------------------------------------------------------------------
* Switches
* ------------------------------------------------------------------------------
xswitch_therm1  on_therm1    off_therm1   tail_therm1  NODEP NODEN DVDD VSS apasync_switch units=8
xswitch_therm2  on_therm2    off_therm2   tail_therm2  NODEP NODEN DVDD VSS apasync_switch units=8
xswitch_therm3  on_therm3    off_therm3   tail_therm3  NODEP NODEN DVDD VSS apasync_switch units=8
xswitch_therm4  on_therm4    off_therm4   tail_therm4  NODEP NODEN DVDD VSS apasync_switch units=8
xswitch_therm5  on_therm5    off_therm5   tail_therm5  NODEP NODEN DVDD VSS apasync_switch units=8
xswitch_therm6  on_therm6    off_therm6   tail_therm6  NODEP NODEN DVDD VSS apasync_switch units=8
xswitch_therm7  on_therm7    off_therm7   tail_therm7  NODEP NODEN DVDD VSS apasync_switch units=8
xswitch_lsb2    on_lsb2      off_lsb2     tail_lsb2    NODEP NODEN DVDD VSS apasync_switch units=4
xswitch_lsb1    on_lsb1      off_lsb1     tail_lsb1    NODEP NODEN DVDD VSS apasync_switch units=2
xswitch_lsb0    on_lsb0      off_lsb0     tail_lsb0    NODEP NODEN DVDD VSS apasync_switch units=1

* ------------------------------------------------------------------------------
* Unit cells
* ------------------------------------------------------------------------------
xcell_therm1_1  tail_therm1  VBN VBC VSS apasync_cell
xcell_therm1_2  tail_therm1  VBN VBC VSS apasync_cell
xcell_therm1_3  tail_therm1  VBN VBC VSS apasync_cell
xcell_therm1_4  tail_therm1  VBN VBC VSS apasync_cell
xcell_therm1_5  tail_therm1  VBN VBC VSS apasync_cell
xcell_therm1_6  tail_therm1  VBN VBC VSS apasync_cell
xcell_therm1_7  tail_therm1  VBN VBC VSS apasync_cell
xcell_therm1_8  tail_therm1  VBN VBC VSS apasync_cell

xcell_therm2_1  tail_therm2  VBN VBC VSS apasync_cell
xcell_therm2_2  tail_therm2  VBN VBC VSS apasync_cell
xcell_therm2_3  tail_therm2  VBN VBC VSS apasync_cell
xcell_therm2_4  tail_therm2  VBN VBC VSS apasync_cell
xcell_therm2_5  tail_therm2  VBN VBC VSS apasync_cell
xcell_therm2_6  tail_therm2  VBN VBC VSS apasync_cell
xcell_therm2_7  tail_therm2  VBN VBC VSS apasync_cell
xcell_therm2_8  tail_therm2  VBN VBC VSS apasync_cell

xcell_therm3_1  tail_therm3  VBN VBC VSS apasync_cell
xcell_therm3_2  tail_therm3  VBN VBC VSS apasync_cell
xcell_therm3_3  tail_therm3  VBN VBC VSS apasync_cell
xcell_therm3_4  tail_therm3  VBN VBC VSS apasync_cell
xcell_therm3_5  tail_therm3  VBN VBC VSS apasync_cell
xcell_therm3_6  tail_therm3  VBN VBC VSS apasync_cell
xcell_therm3_7  tail_therm3  VBN VBC VSS apasync_cell
xcell_therm3_8  tail_therm3  VBN VBC VSS apasync_cell

xcell_therm4_1  tail_therm4  VBN VBC VSS apasync_cell
xcell_therm4_2  tail_therm4  VBN VBC VSS apasync_cell
xcell_therm4_3  tail_therm4  VBN VBC VSS apasync_cell
xcell_therm4_4  tail_therm4  VBN VBC VSS apasync_cell
xcell_therm4_5  tail_therm4  VBN VBC VSS apasync_cell
xcell_therm4_6  tail_therm4  VBN VBC VSS apasync_cell
xcell_therm4_7  tail_therm4  VBN VBC VSS apasync_cell
xcell_therm4_8  tail_therm4  VBN VBC VSS apasync_cell

xcell_therm5_1  tail_therm5  VBN VBC VSS apasync_cell
xcell_therm5_2  tail_therm5  VBN VBC VSS apasync_cell
xcell_therm5_3  tail_therm5  VBN VBC VSS apasync_cell
xcell_therm5_4  tail_therm5  VBN VBC VSS apasync_cell
xcell_therm5_5  tail_therm5  VBN VBC VSS apasync_cell
xcell_therm5_6  tail_therm5  VBN VBC VSS apasync_cell
xcell_therm5_7  tail_therm5  VBN VBC VSS apasync_cell
xcell_therm5_8  tail_therm5  VBN VBC VSS apasync_cell

xcell_therm6_1  tail_therm6  VBN VBC VSS apasync_cell
xcell_therm6_2  tail_therm6  VBN VBC VSS apasync_cell
xcell_therm6_3  tail_therm6  VBN VBC VSS apasync_cell
xcell_therm6_4  tail_therm6  VBN VBC VSS apasync_cell
xcell_therm6_5  tail_therm6  VBN VBC VSS apasync_cell
xcell_therm6_6  tail_therm6  VBN VBC VSS apasync_cell
xcell_therm6_7  tail_therm6  VBN VBC VSS apasync_cell
xcell_therm6_8  tail_therm6  VBN VBC VSS apasync_cell

xcell_therm7_1  tail_therm7  VBN VBC VSS apasync_cell
xcell_therm7_2  tail_therm7  VBN VBC VSS apasync_cell
xcell_therm7_3  tail_therm7  VBN VBC VSS apasync_cell
xcell_therm7_4  tail_therm7  VBN VBC VSS apasync_cell
xcell_therm7_5  tail_therm7  VBN VBC VSS apasync_cell
xcell_therm7_6  tail_therm7  VBN VBC VSS apasync_cell
xcell_therm7_7  tail_therm7  VBN VBC VSS apasync_cell
xcell_therm7_8  tail_therm7  VBN VBC VSS apasync_cell

xcell_lsb2_1    tail_lsb2    VBN VBC VSS apasync_cell
xcell_lsb2_2    tail_lsb2    VBN VBC VSS apasync_cell
xcell_lsb2_3    tail_lsb2    VBN VBC VSS apasync_cell
xcell_lsb2_4    tail_lsb2    VBN VBC VSS apasync_cell

xcell_lsb1_1    tail_lsb1    VBN VBC VSS apasync_cell
xcell_lsb1_2    tail_lsb1    VBN VBC VSS apasync_cell

xcell_lsb0_1    tail_lsb0    VBN VBC VSS apasync_cell

.ends apasync_subdac
