* pfd, charge pump and bias mirror, drawn as one cell

.subckt enndz_core VDD VSS REF FB HOLD_UP HOLD_DN FB_SEL IREF CPOUT DUMMY OTA_BIAS

xpfd VDD VSS REF FB HOLD_UP HOLD_DN FB_SEL UP UPB DN DNB enndz_pfd
xcp VDD VSS UP UPB DN DNB CPOUT DUMMY VBP VBPC VBN VBNC enndz_cp
xbias VDD VSS IREF VBP VBPC VBN VBNC OTA_BIAS enndz_bias

.ends enndz_core
