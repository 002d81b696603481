* Regulator core: bias, error amplifier, buffer and pass array
.include ldo_bias.sp
.include ldo_error_amp.sp
.include ldo_buffer.sp
.include ldo_pass.sp

* The bias is shared with a second channel, which takes VBN and its own received enable.
.subckt ldo_core VIN VSS VOUT VSENSE FB VREF EN EN2 VBN ENA2 ENB2
XBIAS VIN VSS EN EN2 ena enb ENA2 ENB2 vbp VBN ldo_bias
XEA VIN VSS VBN vbpl ena enb VREF FB VSENSE n1 ldo_error_amp
XBUF VIN VSS vbpl ena n1 gate ldo_buffer

* The sense fingers feed the gate node directly, so their current joins the buffer's pull-up.
XPASS VIN gate VOUT gate ldo_pass

.ends ldo_core
