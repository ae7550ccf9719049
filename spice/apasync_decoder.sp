* ==============================================================================
* apasync_decoder.sp           3-to-7 thermometer decoder, matched binary path
* ==============================================================================

* Every output is two inverting stages from its input. The binary bits pass
* an inverter and a NAND with one input tied high, so they see the same
* delay as the thermometer outputs.

* ------------------------------------------------------------------------------
* Gates
* ------------------------------------------------------------------------------
.subckt apasync_decoder_inv a y DVDD VSS wp=1u wn=0.5u
xp       y      a      DVDD   DVDD   sg13_lv_pmos w={wp}   l=0.13u  ; twice the NMOS for equal edges
xn       y      a      VSS    VSS    sg13_lv_nmos w={wn}   l=0.13u  ; minimum logic device
.ends apasync_decoder_inv

.subckt apasync_decoder_nand2 a b y DVDD VSS
xpa      y      a      DVDD   DVDD   sg13_lv_pmos w=1u     l=0.13u  ; as the inverter
xpb      y      b      DVDD   DVDD   sg13_lv_pmos w=1u     l=0.13u  ; as the inverter
xna      y      a      mid    VSS    sg13_lv_nmos w=1u     l=0.13u  ; stack of two
xnb      mid    b      VSS    VSS    sg13_lv_nmos w=1u     l=0.13u  ; stack of two
.ends apasync_decoder_nand2

.subckt apasync_decoder_nand3 a b c y DVDD VSS
xpa      y      a      DVDD   DVDD   sg13_lv_pmos w=1u     l=0.13u  ; as the inverter
xpb      y      b      DVDD   DVDD   sg13_lv_pmos w=1u     l=0.13u  ; as the inverter
xpc      y      c      DVDD   DVDD   sg13_lv_pmos w=1u     l=0.13u  ; as the inverter
xna      y      a      mid1   VSS    sg13_lv_nmos w=1.5u   l=0.13u  ; stack of three
xnb      mid1   b      mid2   VSS    sg13_lv_nmos w=1.5u   l=0.13u  ; stack of three
xnc      mid2   c      VSS    VSS    sg13_lv_nmos w=1.5u   l=0.13u  ; stack of three
.ends apasync_decoder_nand3

.subckt apasync_decoder_nor2 a b y DVDD VSS
xpa      mid    a      DVDD   DVDD   sg13_lv_pmos w=2u     l=0.13u  ; stack of two
xpb      y      b      mid    DVDD   sg13_lv_pmos w=2u     l=0.13u  ; stack of two
xna      y      a      VSS    VSS    sg13_lv_nmos w=0.5u   l=0.13u  ; as the inverter
xnb      y      b      VSS    VSS    sg13_lv_nmos w=0.5u   l=0.13u  ; as the inverter
.ends apasync_decoder_nor2

.subckt apasync_decoder_nor3 a b c y DVDD VSS
xpa      mid1   a      DVDD   DVDD   sg13_lv_pmos w=3u     l=0.13u  ; stack of three
xpb      mid2   b      mid1   DVDD   sg13_lv_pmos w=3u     l=0.13u  ; stack of three
xpc      y      c      mid2   DVDD   sg13_lv_pmos w=3u     l=0.13u  ; stack of three
xna      y      a      VSS    VSS    sg13_lv_nmos w=0.5u   l=0.13u  ; as the inverter
xnb      y      b      VSS    VSS    sg13_lv_nmos w=0.5u   l=0.13u  ; as the inverter
xnc      y      c      VSS    VSS    sg13_lv_nmos w=0.5u   l=0.13u  ; as the inverter
.ends apasync_decoder_nor3

* ------------------------------------------------------------------------------
* Decoder
* ------------------------------------------------------------------------------
.subckt apasync_decoder B5 B4 B3 B2 B1 B0 T1 T2 T3 T4 T5 T6 T7 L2 L1 L0 DVDD VSS

* first stage
xinv5    B5     b5n    DVDD   VSS    apasync_decoder_inv wp=4u wn=2u  ; drives all seven outputs
xinv4    B4     b4n    DVDD   VSS    apasync_decoder_inv wp=2u wn=1u  ; drives four outputs
xinv3    B3     b3n    DVDD   VSS    apasync_decoder_inv wp=2u wn=1u  ; drives two outputs
xand43   B4     B3     and43n DVDD   VSS    apasync_decoder_nand2
xor43    B4     B3     or43n  DVDD   VSS    apasync_decoder_nor2
xinv2    B2     b2n    DVDD   VSS    apasync_decoder_inv
xinv1    B1     b1n    DVDD   VSS    apasync_decoder_inv
xinv0    B0     b0n    DVDD   VSS    apasync_decoder_inv

* thermometer, Tk is high for B[5:3] >= k
xt1      b5n    b4n    b3n    T1     DVDD   VSS    apasync_decoder_nand3
xt2      b5n    b4n    T2     DVDD   VSS    apasync_decoder_nand2
xt3      b5n    and43n T3     DVDD   VSS    apasync_decoder_nand2
xt4      b5n    DVDD   T4     DVDD   VSS    apasync_decoder_nand2
xt5      b5n    or43n  T5     DVDD   VSS    apasync_decoder_nor2
xt6      b5n    b4n    T6     DVDD   VSS    apasync_decoder_nor2
xt7      b5n    b4n    b3n    T7     DVDD   VSS    apasync_decoder_nor3

* binary bits
xl2      b2n    DVDD   L2     DVDD   VSS    apasync_decoder_nand2
xl1      b1n    DVDD   L1     DVDD   VSS    apasync_decoder_nand2
xl0      b0n    DVDD   L0     DVDD   VSS    apasync_decoder_nand2
.ends apasync_decoder
