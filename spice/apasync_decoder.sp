* ==============================================================================
* apasync_decoder.sp           3-to-7 thermometer decoder, matched binary path
* ==============================================================================

* Every output is two inverting stages from its input, and no gate stacks
* more than two devices. T1 and T7 take B4 and B3 through the shared NOR and
* NAND, so no three-input gate is needed. Each output drives a register
* input of about 20 fF through its pass gate.

* ------------------------------------------------------------------------------
* Gates
* ------------------------------------------------------------------------------
.subckt apasync_decoder_inv a y DVDD VSS wp=1u wn=0.5u
xp       y      a      DVDD   DVDD   sg13_lv_pmos w={wp}   l=0.13u
xn       y      a      VSS    VSS    sg13_lv_nmos w={wn}   l=0.13u
.ends apasync_decoder_inv

.subckt apasync_decoder_nand2 a b y DVDD VSS wp=1u wn=1u
xpa      y      a      DVDD   DVDD   sg13_lv_pmos w={wp}   l=0.13u
xpb      y      b      DVDD   DVDD   sg13_lv_pmos w={wp}   l=0.13u
xna      y      a      mid    VSS    sg13_lv_nmos w={wn}   l=0.13u
xnb      mid    b      VSS    VSS    sg13_lv_nmos w={wn}   l=0.13u
.ends apasync_decoder_nand2

.subckt apasync_decoder_nor2 a b y DVDD VSS wp=2u wn=0.5u
xpa      mid    a      DVDD   DVDD   sg13_lv_pmos w={wp}   l=0.13u
xpb      y      b      mid    DVDD   sg13_lv_pmos w={wp}   l=0.13u
xna      y      a      VSS    VSS    sg13_lv_nmos w={wn}   l=0.13u
xnb      y      b      VSS    VSS    sg13_lv_nmos w={wn}   l=0.13u
.ends apasync_decoder_nor2

* ------------------------------------------------------------------------------
* Decoder
* ------------------------------------------------------------------------------
.subckt apasync_decoder B5 B4 B3 B2 B1 B0 T1 T2 T3 T4 T5 T6 T7 L2 L1 L0 DVDD VSS

* first stage
xinv5    B5     b5n    DVDD   VSS    apasync_decoder_inv   wp=12u wn=6u   ; seven second-stage inputs
xinv4    B4     b4n    DVDD   VSS    apasync_decoder_inv   wp=4u  wn=2u   ; two second-stage inputs
xand43   B4     B3     and43n DVDD   VSS    apasync_decoder_nand2 wp=3u wn=4u   ; T3 and T7
xor43    B4     B3     or43n  DVDD   VSS    apasync_decoder_nor2  wp=6u wn=1.5u ; T1 and T5
xinv2    B2     b2n    DVDD   VSS    apasync_decoder_inv   wp=2u  wn=1u   ; one output inverter
xinv1    B1     b1n    DVDD   VSS    apasync_decoder_inv   wp=2u  wn=1u   ; one output inverter
xinv0    B0     b0n    DVDD   VSS    apasync_decoder_inv   wp=2u  wn=1u   ; one output inverter

* thermometer, Tk is high for B[5:3] >= k
xt1      b5n    or43n  T1     DVDD   VSS    apasync_decoder_nand2 wp=3u wn=4u   ; stacked NMOS, wider than the PMOS
xt2      b5n    b4n    T2     DVDD   VSS    apasync_decoder_nand2 wp=3u wn=4u   ; as xt1
xt3      b5n    and43n T3     DVDD   VSS    apasync_decoder_nand2 wp=3u wn=4u   ; as xt1
xt4      b5n    T4     DVDD   VSS    apasync_decoder_inv   wp=4u  wn=2u   ; as strong as the NANDs
xt5      b5n    or43n  T5     DVDD   VSS    apasync_decoder_nor2  wp=6u wn=1.5u ; stacked PMOS for the rising edge
xt6      b5n    b4n    T6     DVDD   VSS    apasync_decoder_nor2  wp=6u wn=1.5u ; as xt5
xt7      b5n    and43n T7     DVDD   VSS    apasync_decoder_nor2  wp=6u wn=1.5u ; as xt5

* binary bits
xl2      b2n    L2     DVDD   VSS    apasync_decoder_inv   wp=4u  wn=2u   ; as xt4
xl1      b1n    L1     DVDD   VSS    apasync_decoder_inv   wp=4u  wn=2u   ; as xt4
xl0      b0n    L0     DVDD   VSS    apasync_decoder_inv   wp=4u  wn=2u   ; as xt4
.ends apasync_decoder
