* ----------------------------------------------------------------------------
* sr_latch.spice  NAND set-reset latch of the relaxation core
* ----------------------------------------------------------------------------
* SN low drives Q high and RN low drives QB high. Both low gives Q = QB = 1,
* which the core uses on purpose in its enable and guard latch.

.subckt sr_latch VDDA VSSA SN RN Q QB

* Q = NAND(SN, QB)
XPQA  Q    SN   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPQB  Q    QB   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNQA  Q    SN   NQ   VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNQB  NQ   QB   VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* QB = NAND(RN, Q)
XPBA  QB   RN   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPBB  QB   Q    VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNBA  QB   RN   NB   VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNBB  NB   Q    VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

.ends sr_latch
