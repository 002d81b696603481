* Regulator core: bias, error amplifier, buffer and pass array
.include ldo_bias.sp
.include ldo_error_amp.sp
.include ldo_buffer.sp
.include ldo_pass.sp

.subckt ldo_core VIN VSS VOUT VSENSE FB VREF EN
XBIAS VIN VSS EN ena enb vbp vbn ldo_bias
XEA VIN VSS vbp ena enb VREF FB VSENSE n1 ldo_error_amp
XBUF VIN VSS vbp ena n1 gate ldo_buffer

* The sense finger feeds the gate node directly, so its current joins the buffer's pull-up.
XPASS VIN gate VOUT gate ldo_pass

* WIRE LOADS
* Nets between the blocks, estimated at about 0.1 fF/um of minimum-width metal.
XWG gate VSS cparasitic c=60f                                 ; gate bus along the pass array, 600 um
XWO VOUT VSS cparasitic c=80f                                 ; wide output bus to the pin
XWB vbp VSS cparasitic c=30f                                  ; bias line to three blocks, 300 um
XWN n1 VSS cparasitic c=10f                                   ; amplifier to buffer, 100 um
XWEA ena VSS cparasitic c=20f                                 ; enable to the amplifier and buffer
XWEB enb VSS cparasitic c=20f
XWFB FB VSS cparasitic c=10f                                  ; divider tap to the pair
.ends ldo_core
