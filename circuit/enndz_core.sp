* pfd and charge pump core with its wire loads

.subckt enndz_core VDD VSS REF FB HOLD_UP HOLD_DN FB_SEL CPOUT DUMMY VBP VBPC VBN VBNC

xpfd VDD VSS REF FB HOLD_UP HOLD_DN FB_SEL UP UPB DN DNB enndz_pfd
xcp VDD VSS UP UPB DN DNB CPOUT DUMMY VBP VBPC VBN VBNC enndz_cp

* switch-gate wires, about 60 um of metal2 each, kept equal so the up and down paths match
cwire_up UP VSS 10f
cwire_upb UPB VSS 10f
cwire_dn DN VSS 10f
cwire_dnb DNB VSS 10f

.ends enndz_core
