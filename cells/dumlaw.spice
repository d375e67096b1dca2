.subckt dumlaw vdd vss inp inn iref vout vcm
xbias vdd vss iref vcm ib_ca ib_det ib_flt bias
xca vdd vss inp inn outp_ca outn_ca ib_ca chargeamp
xdet vdd vss outp_ca outn_ca outp outn cm vcm ib_det detector
xflt vdd vss outp vout ib_flt filter

cw_outp_ca outp_ca vss 20f   ; estimate
cw_outn_ca outn_ca vss 20f   ; estimate
cw_vcm vcm vss 20f   ; estimate
.ends dumlaw
