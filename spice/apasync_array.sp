* ==============================================================================
* apasync_array.sp             unit cells and switch pairs of one sub-DAC
* ==============================================================================

.subckt apasync_array
+ ON_THERM1 OFF_THERM1 ON_THERM2 OFF_THERM2 ON_THERM3 OFF_THERM3 ON_THERM4 OFF_THERM4
+ ON_THERM5 OFF_THERM5 ON_THERM6 OFF_THERM6 ON_THERM7 OFF_THERM7 ON_LSB2 OFF_LSB2
+ ON_LSB1 OFF_LSB1 ON_LSB0 OFF_LSB0
+ NODEP NODEN VBN VBC DVDD VSS

* ------------------------------------------------------------------------------
* Switches
* ------------------------------------------------------------------------------
xswitch_therm1  ON_THERM1    OFF_THERM1   tail_therm1  NODEP NODEN DVDD VSS apasync_switch units=8
xswitch_therm2  ON_THERM2    OFF_THERM2   tail_therm2  NODEP NODEN DVDD VSS apasync_switch units=8
xswitch_therm3  ON_THERM3    OFF_THERM3   tail_therm3  NODEP NODEN DVDD VSS apasync_switch units=8
xswitch_therm4  ON_THERM4    OFF_THERM4   tail_therm4  NODEP NODEN DVDD VSS apasync_switch units=8
xswitch_therm5  ON_THERM5    OFF_THERM5   tail_therm5  NODEP NODEN DVDD VSS apasync_switch units=8
xswitch_therm6  ON_THERM6    OFF_THERM6   tail_therm6  NODEP NODEN DVDD VSS apasync_switch units=8
xswitch_therm7  ON_THERM7    OFF_THERM7   tail_therm7  NODEP NODEN DVDD VSS apasync_switch units=8
xswitch_lsb2    ON_LSB2      OFF_LSB2     tail_lsb2    NODEP NODEN DVDD VSS apasync_switch units=4
xswitch_lsb1    ON_LSB1      OFF_LSB1     tail_lsb1    NODEP NODEN DVDD VSS apasync_switch units=2
xswitch_lsb0    ON_LSB0      OFF_LSB0     tail_lsb0    NODEP NODEN DVDD VSS apasync_switch units=1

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

.ends apasync_array
