* Regulator core: bias, error amplifier, buffer and pass array
.include ldo_bias.sp
.include ldo_error_amp.sp
.include ldo_buffer.sp
.include ldo_pass.sp

.subckt ldo_core VIN VSS VOUT VSENSE FB VREF EN
XBIAS VIN VSS EN ena enb vbp vbn ldo_bias
XEA VIN VSS vbp ena enb VREF FB VSENSE n1 ldo_error_amp
XBUF VIN VSS vbp ena n1 gate ldo_buffer

* The sense fingers feed the gate node directly, so their current joins the buffer's pull-up.
XPASS VIN gate VOUT gate ldo_pass

.ends ldo_core
