* ----------------------------------------------------------------------------
* bandgap.spice  Bandgap reference and PTAT bias
* ----------------------------------------------------------------------------
* The amplifier and the core are leaf cells in files of their own.

.subckt bandgap VDDA VSSA EN VBP VTH
Xamp   VDDA VSSA EN VB VA VBP     bandgap_amp
Xcore  VDDA VSSA EN VBP VA VB VTH bandgap_core
.ends bandgap
