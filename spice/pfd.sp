* pfd: split-output phase-frequency detector
.subckt pfd refp refn divp divn en up_bp dn_n up_p up_n dn_p vdd vss
* the two flip-flops
Xfu vdd vdd refp refn rp rn up_p up_n vdd vss hdff
Xfd vdd vdd divp divn rp rn dq_p dq_n vdd vss hdff
* AND of UP and DN, or en low: clear
Xa1 up_p up_n dq_p dq_n ab_p ab_n vdd vss hnand2
Xa2 ab_p ab_n en en rp rn vdd vss hnand2
* pump PMOS gate drive
* Both pumps' UP switches and their dummies load up_bp: four gates in parallel drive it.
Xub1 up_p up_n up_bp up_bn vdd vss hinv
Xub2 up_p up_n up_bp up_bn vdd vss hinv
Xub3 up_p up_n up_bp up_bn vdd vss hinv
Xub4 up_p up_n up_bp up_bn vdd vss hinv
* pump NMOS gate drive, two stages to keep the polarity
* DN reaches the pumps one gate later than UP, so the loop settles about one gate delay early.
Xdb0 dq_p dq_n dqb_p dqb_n vdd vss hinv
Xdb1 dqb_p dqb_n dn_p dn_n vdd vss hinv
Xdb2 dqb_p dqb_n dn_p dn_n vdd vss hinv
Xdb3 dqb_p dqb_n dn_p dn_n vdd vss hinv
Xdb4 dqb_p dqb_n dn_p dn_n vdd vss hinv
.ends pfd
