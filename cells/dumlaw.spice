.subckt dumlaw vdd vss inp inn iref vout vcm en
xbias vdd vss iref vcm ib_ca ib_det ib_flt en bias
xca vdd vss inp inn outp_ca outn_ca ib_ca en chargeamp
xdet vdd vss outp_ca outn_ca outp outn cm vcm ib_det en detector
xflt vdd vss outp vout ib_flt en filter

cw_outp_ca outp_ca vss 20f   ; estimate
cw_outn_ca outn_ca vss 20f   ; estimate
cw_vcm vcm vss 20f   ; estimate
cw_en en vss 20f   ; estimate
.ends dumlaw
