* ----------------------------------------------------------------------------
* ctat_bias.spice  CTAT current from VEB over R3
* ----------------------------------------------------------------------------
* The OTA and the core are leaf cells in files of their own.

.subckt ctat_bias VDDA VSSA EN VBP VBPC
Xota   VDDA VSSA EN VBP X VEB VBPC ctat_ota
Xcore  VDDA VSSA VBP VBPC VEB X    ctat_core
.ends ctat_bias
