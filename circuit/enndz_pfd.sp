.subckt enndz_pfd_inv a y vdd vss wn=0.5u wp=0.8u l=0.13u
XMn y a vss vss sg13_lv_nmos w={wn} l={l} ng=1 ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*(wn+0.34e-6)} ps={2*(wn+0.34e-6)}
XMp y a vdd vdd sg13_lv_pmos w={wp} l={l} ng=1 ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*(wp+0.34e-6)} ps={2*(wp+0.34e-6)}
.ends

.subckt enndz_pfd_nand2 a b y vdd vss wn=0.6u wp=0.8u
XMna y a x vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*(wn+0.34e-6)} ps={2*(wn+0.34e-6)}
XMnb x b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*(wn+0.34e-6)} ps={2*(wn+0.34e-6)}
XMpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*(wp+0.34e-6)} ps={2*(wp+0.34e-6)}
XMpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*(wp+0.34e-6)} ps={2*(wp+0.34e-6)}
.ends

.subckt enndz_pfd_nor2 a b y vdd vss wn=0.5u wp=1.2u
XMna y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*(wn+0.34e-6)} ps={2*(wn+0.34e-6)}
XMnb y b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*(wn+0.34e-6)} ps={2*(wn+0.34e-6)}
XMpa x a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*(wp+0.34e-6)} ps={2*(wp+0.34e-6)}
XMpb y b x vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*(wp+0.34e-6)} ps={2*(wp+0.34e-6)}
.ends

* y = not(a1*a2 + b)
.subckt enndz_pfd_aoi21 a1 a2 b y vdd vss wn=0.6u wp=1.2u
XMn1 y a1 x vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*(wn+0.34e-6)} ps={2*(wn+0.34e-6)}
XMn2 x a2 vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*(wn+0.34e-6)} ps={2*(wn+0.34e-6)}
XMnb y b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*(wn+0.34e-6)} ps={2*(wn+0.34e-6)}
XMpb p b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*(wp+0.34e-6)} ps={2*(wp+0.34e-6)}
XMp1 y a1 p vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*(wp+0.34e-6)} ps={2*(wp+0.34e-6)}
XMp2 y a2 p vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*(wp+0.34e-6)} ps={2*(wp+0.34e-6)}
.ends

* y = not((a1 + a2)*b)
.subckt enndz_pfd_oai21 a1 a2 b y vdd vss wn=0.6u wp=1.2u
XMnb y b x vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*(wn+0.34e-6)} ps={2*(wn+0.34e-6)}
XMn1 x a1 vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*(wn+0.34e-6)} ps={2*(wn+0.34e-6)}
XMn2 x a2 vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*(wn+0.34e-6)} ps={2*(wn+0.34e-6)}
XMpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*(wp+0.34e-6)} ps={2*(wp+0.34e-6)}
XMp1 p a1 vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*(wp+0.34e-6)} ps={2*(wp+0.34e-6)}
XMp2 y a2 p vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*(wp+0.34e-6)} ps={2*(wp+0.34e-6)}
.ends

* latch stage, y = not(rb*(c*a + s + f))
.subckt enndz_pfd_latch rb c a s f y vdd vss wn=0.9u wp=1.2u
XMnr y rb x vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*(wn+0.34e-6)} ps={2*(wn+0.34e-6)}
XMnc x c xc vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*(wn+0.34e-6)} ps={2*(wn+0.34e-6)}
XMna xc a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*(wn+0.34e-6)} ps={2*(wn+0.34e-6)}
XMns x s vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*(wn+0.34e-6)} ps={2*(wn+0.34e-6)}
XMnf x f vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*(wn+0.34e-6)} ps={2*(wn+0.34e-6)}
XMpr y rb vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*(wp+0.34e-6)} ps={2*(wp+0.34e-6)}
XMpc p1 c vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*(wp+0.34e-6)} ps={2*(wp+0.34e-6)}
XMpa p1 a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*(wp+0.34e-6)} ps={2*(wp+0.34e-6)}
XMps p2 s p1 vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*(wp+0.34e-6)} ps={2*(wp+0.34e-6)}
XMpf y f p2 vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*(wp+0.34e-6)} ps={2*(wp+0.34e-6)}
.ends

* latch stage without the extra set input
.subckt enndz_pfd_latch4 rb c a f y vdd vss wn=0.6u wp=0.8u
XMnr y rb x vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*(wn+0.34e-6)} ps={2*(wn+0.34e-6)}
XMnc x c xc vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*(wn+0.34e-6)} ps={2*(wn+0.34e-6)}
XMna xc a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*(wn+0.34e-6)} ps={2*(wn+0.34e-6)}
XMnf x f vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*(wn+0.34e-6)} ps={2*(wn+0.34e-6)}
XMpr y rb vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*(wp+0.34e-6)} ps={2*(wp+0.34e-6)}
XMpc p1 c vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*(wp+0.34e-6)} ps={2*(wp+0.34e-6)}
XMpa p1 a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*(wp+0.34e-6)} ps={2*(wp+0.34e-6)}
XMpf y f p1 vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*(wp+0.34e-6)} ps={2*(wp+0.34e-6)}
.ends

* y = not(a*b + c), with a and b in both stack positions so that neither input is the slow one
.subckt enndz_pfd_aoi21s a b c y vdd vss wn=0.6u wp=1.2u
XMna1 y a xa vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*(wn+0.34e-6)} ps={2*(wn+0.34e-6)}
XMnb1 xa b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*(wn+0.34e-6)} ps={2*(wn+0.34e-6)}
XMnb2 y b xb vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*(wn+0.34e-6)} ps={2*(wn+0.34e-6)}
XMna2 xb a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*(wn+0.34e-6)} ps={2*(wn+0.34e-6)}
XMnc y c vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*(wn+0.34e-6)} ps={2*(wn+0.34e-6)}
XMpc p c vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*(wp+0.34e-6)} ps={2*(wp+0.34e-6)}
XMpa y a p vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*(wp+0.34e-6)} ps={2*(wp+0.34e-6)}
XMpb y b p vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*(wp+0.34e-6)} ps={2*(wp+0.34e-6)}
.ends

* switch-gate driver, two fingers a device
.subckt enndz_pfd_drv a y vdd vss wn=4u wp=6u
XMn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=2 ad={wn*0.19e-6} as={wn*0.34e-6} pd={wn+0.76e-6} ps={2*wn+1.36e-6}
XMp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=2 ad={wp*0.19e-6} as={wp*0.34e-6} pd={wp+0.76e-6} ps={2*wp+1.36e-6}
.ends

.subckt enndz_pfd_side vdd vss in_a sel_a in_b sel_b hold up_on dn_on stretch clear q q_b_late reset_b
+ w_pass=3u wn_q=3.5u wp_q=5.8u

* selector, same structure and load on both sides
* the select transistor sits above the data transistor, so the idle input cannot kick the used path
Xsel_a sel_a in_a pass_a vdd vss enndz_pfd_nand2 wn=1u wp=1u
Xsel_b sel_b in_b pass_b vdd vss enndz_pfd_nand2 wn=1u wp=1u
Xclk pass_a pass_b clock vdd vss enndz_pfd_nand2 wn=1.6u wp=1.6u
Xclkb clock clock_b vdd vss enndz_pfd_inv

* side reset, low while both pairs are fully on or the side is held
Xrst up_on dn_on hold reset_b vdd vss enndz_pfd_aoi21s wn=2u wp=2u
Xclrb clear hold clear_b vdd vss enndz_pfd_nor2

* flip-flop
Xarm clock_b armed reset_b armed_b vdd vss enndz_pfd_oai21 wn=0.8u wp=0.8u
Xarmi armed_b armed vdd vss enndz_pfd_inv wn=0.8u wp=1u
* the 4 um reset pull-up sits in the overlap loop
Xq reset_b clock armed keep q q_b vdd vss enndz_pfd_latch wn=1.5u wp=4u
* the q inverter is wider than the pass gate alone asks for, because q carries about 7 fF more wiring
* than q_b_late in the drawing
Xqi q_b q vdd vss enndz_pfd_inv wn={wn_q} wp={wp_q}

* keeper, armed only while the clock is low, so it never takes the edge that sets q
Xoff q stretch clear_b keep_off vdd vss enndz_pfd_oai21
Xkarm clock keep_armed_b keep_off keep_armed vdd vss enndz_pfd_aoi21
Xkarmb keep_armed keep_armed_b vdd vss enndz_pfd_inv
Xkeep clear_b clock keep_armed keep keep_b vdd vss enndz_pfd_latch4
Xkeepi keep_b keep vdd vss enndz_pfd_inv

* the pass gate stands in for the q inverter, so q and q_b_late move together
XMtn q_b vdd q_b_late vss sg13_lv_nmos w={w_pass} l=0.13u ng=1 ad={w_pass*0.34e-6} as={w_pass*0.34e-6} pd={2*(w_pass+0.34e-6)} ps={2*(w_pass+0.34e-6)}
XMtp q_b vss q_b_late vdd sg13_lv_pmos w={w_pass} l=0.13u ng=1 ad={w_pass*0.34e-6} as={w_pass*0.34e-6} pd={2*(w_pass+0.34e-6)} ps={2*(w_pass+0.34e-6)}
.ends

.subckt enndz_pfd VDD VSS REF FB HOLD_UP HOLD_DN FB_SEL UP UPB DN DNB

Xselb FB_SEL fb_sel_b VDD VSS enndz_pfd_inv

Xup VDD VSS REF VDD FB VSS HOLD_UP up_on dn_on stretch clear up_q up_q_b reset_up_b enndz_pfd_side
Xdn VDD VSS FB fb_sel_b REF FB_SEL HOLD_DN up_on dn_on stretch clear dn_q dn_q_b reset_dn_b enndz_pfd_side

* up driver, pmos pair
* the two gates of a pair switch together, because only then do their kicks on the switch node cancel
Xu_off up_q up_pre VDD VSS enndz_pfd_inv wn=3u wp=5u
Xu_on up_q_b upb_pre VDD VSS enndz_pfd_inv wn=3u wp=5u
Xd_up up_pre UP VDD VSS enndz_pfd_drv wn=16u wp=20u
Xd_upb upb_pre UPB VDD VSS enndz_pfd_drv wn=16u wp=20u

* dn driver, nmos pair
* same pre-inverters as the up driver, so both paths see the same load up to the last stage
Xn_off dn_q dn_pre VDD VSS enndz_pfd_inv wn=3u wp=5u
Xn_on dn_q_b dnb_pre VDD VSS enndz_pfd_inv wn=3u wp=5u
Xd_dn dn_pre DN VDD VSS enndz_pfd_drv wn=8u wp=16u
Xd_dnb dnb_pre DNB VDD VSS enndz_pfd_drv wn=8u wp=16u

* reset sensing, a restoring stage on the output gate of each pair
Xs_up UPB up_on VDD VSS enndz_pfd_inv wn=1.5u wp=2u
Xs_dn DNB dn_on VDD VSS enndz_pfd_inv wn=1.5u wp=2u

* keeper window, the reset stretched by five stages to cover the flip-flop recovery
Xany reset_up_b reset_dn_b reset_any VDD VSS enndz_pfd_nand2
Xw1 reset_any window1 VDD VSS enndz_pfd_inv
Xw2 window1 window2 VDD VSS enndz_pfd_inv
Xw3 window2 window3 VDD VSS enndz_pfd_inv
Xw4 window3 window4 VDD VSS enndz_pfd_inv
Xw5 window4 window5 VDD VSS enndz_pfd_inv
Xstretch window1 window5 stretch VDD VSS enndz_pfd_nand2
* keeper clear, taken from the stretched reset because the raw reset pulse is too short at ff_hot
* to pass the long-channel stages that set the clear width
Xc1 stretch clear1 VDD VSS enndz_pfd_inv
Xc2 clear1 clear2 VDD VSS enndz_pfd_inv
Xc3 clear2 clear3 VDD VSS enndz_pfd_inv l=0.5u
Xc4 clear3 clear4 VDD VSS enndz_pfd_inv l=0.5u
Xc5 clear4 clear5 VDD VSS enndz_pfd_inv l=0.5u
Xclear clear2 clear5 clear VDD VSS enndz_pfd_nor2
.ends
