* ----------------------------------------------------------------------------
* guesses.inc: starting guesses for the channel's operating point (retired)
* ----------------------------------------------------------------------------
* Kept only for benches/settle_power.sp, the one deck that still includes it;
* no longer generated. Every other bench solves its operating point in settle
* mode (benches/settle_op.inc) with no guesses. These are the channel's
* operating points at the sign-off corners (tt, ss_cold, ff_hot, on the
* schematic first stage), each node linear in vdd between their supplies.
.nodeset v(xdut.ib_lna)={vdd<3.3 ? 2.0424+1.1499*(vdd-3) : 2.3874+1.1365*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.tail)={vdd<3.3 ? 2.4223+0.4365*(vdd-3) : 2.5532+0.3835*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.a)={vdd<3.3 ? 1.2985+0.0393*(vdd-3) : 1.3103+0.1820*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.inn)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.b)={vdd<3.3 ? 1.2985+0.0393*(vdd-3) : 1.3103+0.1821*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.c5)={vdd<3.3 ? 0.7923-0.1674*(vdd-3) : 0.7421-0.1643*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.c6)={vdd<3.3 ? 0.7924-0.1692*(vdd-3) : 0.7416-0.1641*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.pm)={vdd<3.3 ? 1.4899+0.8886*(vdd-3) : 1.7564+0.4871*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.vbn)={vdd<3.3 ? 1.7958-0.3743*(vdd-3) : 1.6835-0.3749*(vdd-3.3)}
.nodeset v(xdut.o1)={vdd<3.3 ? 1.5000+0.5001*(vdd-3) : 1.6500+0.5005*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.c7)={vdd<3.3 ? 2.3205+1.2503*(vdd-3) : 2.6956+1.2992*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.c8)={vdd<3.3 ? 2.3205+1.2501*(vdd-3) : 2.6955+1.2992*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.vbp)={vdd<3.3 ? 1.1216+1.5421*(vdd-3) : 1.5842+1.6112*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xbn)={vdd<3.3 ? 0.9735-0.0957*(vdd-3) : 0.9448-0.0635*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.nr)={vdd<3.3 ? 0.7701-0.1603*(vdd-3) : 0.7221-0.1790*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xbp)={vdd<3.3 ? 2.1115+1.1784*(vdd-3) : 2.4651+1.1906*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.nref)={vdd<3.3 ? 0.7113-0.1960*(vdd-3) : 0.6525-0.2381*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xe0.g)={vdd<3.3 ? 0.9310+0.8078*(vdd-3) : 1.1733+0.9029*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xe0.m)={vdd<3.3 ? 1.5000+0.5001*(vdd-3) : 1.6500+0.5005*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xe0.q)={vdd<3.3 ? 1.4995+0.4994*(vdd-3) : 1.6493+0.4995*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.r1)={vdd<3.3 ? 1.5000+0.5001*(vdd-3) : 1.6500+0.5004*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xe0.p)={vdd<3.3 ? 2.2230+0.2437*(vdd-3) : 2.2961+0.1831*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xe0.xcg.1)={vdd<3.3 ? 0.9310+0.8078*(vdd-3) : 1.1733+0.9029*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xe1.g)={vdd<3.3 ? 0.9310+0.8078*(vdd-3) : 1.1733+0.9028*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xe1.m)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5004*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xe1.q)={vdd<3.3 ? 1.4995+0.4993*(vdd-3) : 1.6493+0.4995*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.r2)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5004*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xe1.p)={vdd<3.3 ? 2.2230+0.2437*(vdd-3) : 2.2961+0.1830*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xe1.xcg.1)={vdd<3.3 ? 0.9310+0.8078*(vdd-3) : 1.1733+0.9028*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xe2.g)={vdd<3.3 ? 0.9310+0.8078*(vdd-3) : 1.1733+0.9027*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xe2.m)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5003*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xe2.q)={vdd<3.3 ? 1.4995+0.4993*(vdd-3) : 1.6493+0.4994*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.r3)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5002*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xe2.p)={vdd<3.3 ? 2.2230+0.2436*(vdd-3) : 2.2961+0.1829*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xe2.xcg.1)={vdd<3.3 ? 0.9310+0.8078*(vdd-3) : 1.1733+0.9027*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xe3.g)={vdd<3.3 ? 0.9310+0.8077*(vdd-3) : 1.1733+0.9026*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xe3.m)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5002*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xe3.q)={vdd<3.3 ? 1.4995+0.4993*(vdd-3) : 1.6493+0.4993*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.r4)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5002*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xe3.p)={vdd<3.3 ? 2.2230+0.2436*(vdd-3) : 2.2961+0.1828*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xe3.xcg.1)={vdd<3.3 ? 0.9310+0.8077*(vdd-3) : 1.1733+0.9026*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xe4.g)={vdd<3.3 ? 0.9310+0.8078*(vdd-3) : 1.1733+0.9025*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xe4.m)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5001*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xe4.q)={vdd<3.3 ? 1.4995+0.4993*(vdd-3) : 1.6493+0.4992*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.r5)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5001*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xe4.p)={vdd<3.3 ? 2.2230+0.2436*(vdd-3) : 2.2961+0.1827*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xe4.xcg.1)={vdd<3.3 ? 0.9310+0.8078*(vdd-3) : 1.1733+0.9025*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xe5.g)={vdd<3.3 ? 0.9310+0.8077*(vdd-3) : 1.1733+0.9024*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xe5.m)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5001*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xe5.q)={vdd<3.3 ? 1.4995+0.4993*(vdd-3) : 1.6493+0.4991*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xe5.p)={vdd<3.3 ? 2.2230+0.2436*(vdd-3) : 2.2961+0.1826*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xe5.xcg.1)={vdd<3.3 ? 0.9310+0.8077*(vdd-3) : 1.1733+0.9024*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[99].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[98].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[97].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[96].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[95].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[94].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[93].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[92].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[91].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[90].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[89].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[88].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[87].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[86].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[85].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[84].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[83].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[82].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[81].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[80].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[79].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[78].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[77].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[76].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[75].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[74].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[73].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[72].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[71].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[70].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[69].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[68].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[67].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[66].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[65].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[64].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[63].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[62].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[61].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[60].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[59].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[58].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[57].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[56].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[55].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[54].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[53].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[52].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[51].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[50].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[49].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[48].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[47].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[46].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[45].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[44].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[43].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[42].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[41].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[40].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[39].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[38].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[37].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[36].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[35].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[34].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[33].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[32].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[31].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[30].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[29].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[28].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[27].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[26].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[25].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[24].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[23].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[22].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[21].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[20].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[19].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[18].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[17].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[16].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[15].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[14].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[13].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[12].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[11].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[10].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[9].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[8].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[7].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[6].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[5].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[4].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[3].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[2].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[1].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc1[0].1)={vdd<3.3 ? 1.5000+0.5000*(vdd-3) : 1.6500+0.5000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xc2.1)={vdd<3.3 ? 1.5000+0.5001*(vdd-3) : 1.6500+0.5005*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xcd[54].1)={vdd<3.3 ? 0.0000+0.0000*(vdd-3) : 0.0000+0.0000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xcd[53].1)={vdd<3.3 ? 0.0000+0.0000*(vdd-3) : 0.0000+0.0000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xcd[52].1)={vdd<3.3 ? 0.0000+0.0000*(vdd-3) : 0.0000+0.0000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xcd[51].1)={vdd<3.3 ? 0.0000+0.0000*(vdd-3) : 0.0000+0.0000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xcd[50].1)={vdd<3.3 ? 0.0000+0.0000*(vdd-3) : 0.0000+0.0000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xcd[49].1)={vdd<3.3 ? 0.0000+0.0000*(vdd-3) : 0.0000+0.0000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xcd[48].1)={vdd<3.3 ? 0.0000+0.0000*(vdd-3) : 0.0000+0.0000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xcd[47].1)={vdd<3.3 ? 0.0000+0.0000*(vdd-3) : 0.0000+0.0000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xcd[46].1)={vdd<3.3 ? 0.0000+0.0000*(vdd-3) : 0.0000+0.0000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xcd[45].1)={vdd<3.3 ? 0.0000+0.0000*(vdd-3) : 0.0000+0.0000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xcd[44].1)={vdd<3.3 ? 0.0000+0.0000*(vdd-3) : 0.0000+0.0000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xcd[43].1)={vdd<3.3 ? 0.0000+0.0000*(vdd-3) : 0.0000+0.0000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xcd[42].1)={vdd<3.3 ? 0.0000+0.0000*(vdd-3) : 0.0000+0.0000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xcd[41].1)={vdd<3.3 ? 0.0000+0.0000*(vdd-3) : 0.0000+0.0000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xcd[40].1)={vdd<3.3 ? 0.0000+0.0000*(vdd-3) : 0.0000+0.0000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xcd[39].1)={vdd<3.3 ? 0.0000+0.0000*(vdd-3) : 0.0000+0.0000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xcd[38].1)={vdd<3.3 ? 0.0000+0.0000*(vdd-3) : 0.0000+0.0000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xcd[37].1)={vdd<3.3 ? 0.0000+0.0000*(vdd-3) : 0.0000+0.0000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xcd[36].1)={vdd<3.3 ? 0.0000+0.0000*(vdd-3) : 0.0000+0.0000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xcd[35].1)={vdd<3.3 ? 0.0000+0.0000*(vdd-3) : 0.0000+0.0000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xcd[34].1)={vdd<3.3 ? 0.0000+0.0000*(vdd-3) : 0.0000+0.0000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xcd[33].1)={vdd<3.3 ? 0.0000+0.0000*(vdd-3) : 0.0000+0.0000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xcd[32].1)={vdd<3.3 ? 0.0000+0.0000*(vdd-3) : 0.0000+0.0000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xcd[31].1)={vdd<3.3 ? 0.0000+0.0000*(vdd-3) : 0.0000+0.0000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xcd[30].1)={vdd<3.3 ? 0.0000+0.0000*(vdd-3) : 0.0000+0.0000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xcd[29].1)={vdd<3.3 ? 0.0000+0.0000*(vdd-3) : 0.0000+0.0000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xcd[28].1)={vdd<3.3 ? 0.0000+0.0000*(vdd-3) : 0.0000+0.0000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xcd[27].1)={vdd<3.3 ? 0.0000+0.0000*(vdd-3) : 0.0000+0.0000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xcd[26].1)={vdd<3.3 ? 0.0000+0.0000*(vdd-3) : 0.0000+0.0000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xcd[25].1)={vdd<3.3 ? 0.0000+0.0000*(vdd-3) : 0.0000+0.0000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xcd[24].1)={vdd<3.3 ? 0.0000+0.0000*(vdd-3) : 0.0000+0.0000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xcd[23].1)={vdd<3.3 ? 0.0000+0.0000*(vdd-3) : 0.0000+0.0000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xcd[22].1)={vdd<3.3 ? 0.0000+0.0000*(vdd-3) : 0.0000+0.0000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xcd[21].1)={vdd<3.3 ? 0.0000+0.0000*(vdd-3) : 0.0000+0.0000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xcd[20].1)={vdd<3.3 ? 0.0000+0.0000*(vdd-3) : 0.0000+0.0000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xcd[19].1)={vdd<3.3 ? 0.0000+0.0000*(vdd-3) : 0.0000+0.0000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xcd[18].1)={vdd<3.3 ? 0.0000+0.0000*(vdd-3) : 0.0000+0.0000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xcd[17].1)={vdd<3.3 ? 0.0000+0.0000*(vdd-3) : 0.0000+0.0000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xcd[16].1)={vdd<3.3 ? 0.0000+0.0000*(vdd-3) : 0.0000+0.0000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xcd[15].1)={vdd<3.3 ? 0.0000+0.0000*(vdd-3) : 0.0000+0.0000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xcd[14].1)={vdd<3.3 ? 0.0000+0.0000*(vdd-3) : 0.0000+0.0000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xcd[13].1)={vdd<3.3 ? 0.0000+0.0000*(vdd-3) : 0.0000+0.0000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xcd[12].1)={vdd<3.3 ? 0.0000+0.0000*(vdd-3) : 0.0000+0.0000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xcd[11].1)={vdd<3.3 ? 0.0000+0.0000*(vdd-3) : 0.0000+0.0000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xcd[10].1)={vdd<3.3 ? 0.0000+0.0000*(vdd-3) : 0.0000+0.0000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xcd[9].1)={vdd<3.3 ? 0.0000+0.0000*(vdd-3) : 0.0000+0.0000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xcd[8].1)={vdd<3.3 ? 0.0000+0.0000*(vdd-3) : 0.0000+0.0000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xcd[7].1)={vdd<3.3 ? 0.0000+0.0000*(vdd-3) : 0.0000+0.0000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xcd[6].1)={vdd<3.3 ? 0.0000+0.0000*(vdd-3) : 0.0000+0.0000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xcd[5].1)={vdd<3.3 ? 0.0000+0.0000*(vdd-3) : 0.0000+0.0000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xcd[4].1)={vdd<3.3 ? 0.0000+0.0000*(vdd-3) : 0.0000+0.0000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xcd[3].1)={vdd<3.3 ? 0.0000+0.0000*(vdd-3) : 0.0000+0.0000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xcd[2].1)={vdd<3.3 ? 0.0000+0.0000*(vdd-3) : 0.0000+0.0000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xcd[1].1)={vdd<3.3 ? 0.0000+0.0000*(vdd-3) : 0.0000+0.0000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.xcd[0].1)={vdd<3.3 ? 0.0000+0.0000*(vdd-3) : 0.0000+0.0000*(vdd-3.3)}
.nodeset v(xdut.xlna.x1.rstb)={vdd<3.3 ? 3.0000+1.0000*(vdd-3) : 3.3000+1.0000*(vdd-3.3)}
.nodeset v(xdut.ib_s2)={vdd<3.3 ? 0.7627-0.1695*(vdd-3) : 0.7118-0.1939*(vdd-3.3)}
.nodeset v(xdut.xs2.x1.tail)={vdd<3.3 ? 0.4602+0.4956*(vdd-3) : 0.6088+0.4841*(vdd-3.3)}
.nodeset v(xdut.xs2.x1.d1)={vdd<3.3 ? 1.9370+1.1110*(vdd-3) : 2.2703+1.0732*(vdd-3.3)}
.nodeset v(xdut.xs2.x1.inn)={vdd<3.3 ? 1.5000+0.5001*(vdd-3) : 1.6501+0.5001*(vdd-3.3)}
.nodeset v(xdut.xs2.x1.x)={vdd<3.3 ? 1.9441+1.1257*(vdd-3) : 2.2818+1.0976*(vdd-3.3)}
.nodeset v(xdut.o2)={vdd<3.3 ? 1.5004+0.5023*(vdd-3) : 1.6510+0.5155*(vdd-3.3)}
.nodeset v(xdut.xs2.x1.cz)={vdd<3.3 ? 1.9441+1.1257*(vdd-3) : 2.2818+1.0976*(vdd-3.3)}
.nodeset v(xdut.xs2.x1.xcc.1)={vdd<3.3 ? 1.9441+1.1257*(vdd-3) : 2.2818+1.0976*(vdd-3.3)}
.nodeset v(xdut.xs2.x1.xc3[9].1)={vdd<3.3 ? 1.5000+0.5001*(vdd-3) : 1.6500+0.5005*(vdd-3.3)}
.nodeset v(xdut.xs2.x1.xc3[8].1)={vdd<3.3 ? 1.5000+0.5001*(vdd-3) : 1.6500+0.5005*(vdd-3.3)}
.nodeset v(xdut.xs2.x1.xc3[7].1)={vdd<3.3 ? 1.5000+0.5001*(vdd-3) : 1.6500+0.5005*(vdd-3.3)}
.nodeset v(xdut.xs2.x1.xc3[6].1)={vdd<3.3 ? 1.5000+0.5001*(vdd-3) : 1.6500+0.5005*(vdd-3.3)}
.nodeset v(xdut.xs2.x1.xc3[5].1)={vdd<3.3 ? 1.5000+0.5001*(vdd-3) : 1.6500+0.5005*(vdd-3.3)}
.nodeset v(xdut.xs2.x1.xc3[4].1)={vdd<3.3 ? 1.5000+0.5001*(vdd-3) : 1.6500+0.5005*(vdd-3.3)}
.nodeset v(xdut.xs2.x1.xc3[3].1)={vdd<3.3 ? 1.5000+0.5001*(vdd-3) : 1.6500+0.5005*(vdd-3.3)}
.nodeset v(xdut.xs2.x1.xc3[2].1)={vdd<3.3 ? 1.5000+0.5001*(vdd-3) : 1.6500+0.5005*(vdd-3.3)}
.nodeset v(xdut.xs2.x1.xc3[1].1)={vdd<3.3 ? 1.5000+0.5001*(vdd-3) : 1.6500+0.5005*(vdd-3.3)}
.nodeset v(xdut.xs2.x1.xc3[0].1)={vdd<3.3 ? 1.5000+0.5001*(vdd-3) : 1.6500+0.5005*(vdd-3.3)}
.nodeset v(xdut.xs2.x1.xc4.1)={vdd<3.3 ? 1.5004+0.5023*(vdd-3) : 1.6510+0.5155*(vdd-3.3)}
.nodeset v(xdut.xs2.x1.pb)={vdd<3.3 ? 2.3262+1.2587*(vdd-3) : 2.7038+1.3215*(vdd-3.3)}
.nodeset v(xdut.xs2.x1.nr)={vdd<3.3 ? 0.5212-0.2521*(vdd-3) : 0.4456-0.3349*(vdd-3.3)}
.nodeset v(xdut.xs2.x1.xe1.g)={vdd<3.3 ? 1.0321+0.8328*(vdd-3) : 1.2819+0.9607*(vdd-3.3)}
.nodeset v(xdut.xs2.x1.xe1.m)={vdd<3.3 ? 1.5003+0.5022*(vdd-3) : 1.6510+0.5146*(vdd-3.3)}
.nodeset v(xdut.xs2.x1.xe1.q)={vdd<3.3 ? 1.5042+0.4989*(vdd-3) : 1.6539+0.5094*(vdd-3.3)}
.nodeset v(xdut.xs2.x1.n1)={vdd<3.3 ? 1.5003+0.5021*(vdd-3) : 1.6509+0.5137*(vdd-3.3)}
.nodeset v(xdut.xs2.x1.xe1.p)={vdd<3.3 ? 0.7536+0.6056*(vdd-3) : 0.9352+0.6753*(vdd-3.3)}
.nodeset v(xdut.xs2.x1.xe2.g)={vdd<3.3 ? 1.0321+0.8325*(vdd-3) : 1.2818+0.9589*(vdd-3.3)}
.nodeset v(xdut.xs2.x1.xe2.m)={vdd<3.3 ? 1.5003+0.5019*(vdd-3) : 1.6509+0.5128*(vdd-3.3)}
.nodeset v(xdut.xs2.x1.xe2.q)={vdd<3.3 ? 1.5042+0.4986*(vdd-3) : 1.6537+0.5076*(vdd-3.3)}
.nodeset v(xdut.xs2.x1.n2)={vdd<3.3 ? 1.5003+0.5018*(vdd-3) : 1.6508+0.5119*(vdd-3.3)}
.nodeset v(xdut.xs2.x1.xe2.p)={vdd<3.3 ? 0.7535+0.6054*(vdd-3) : 0.9351+0.6739*(vdd-3.3)}
.nodeset v(xdut.xs2.x1.xe3.g)={vdd<3.3 ? 1.0320+0.8322*(vdd-3) : 1.2817+0.9570*(vdd-3.3)}
.nodeset v(xdut.xs2.x1.xe3.m)={vdd<3.3 ? 1.5003+0.5016*(vdd-3) : 1.6507+0.5110*(vdd-3.3)}
.nodeset v(xdut.xs2.x1.xe3.q)={vdd<3.3 ? 1.5041+0.4983*(vdd-3) : 1.6536+0.5058*(vdd-3.3)}
.nodeset v(xdut.xs2.x1.n3)={vdd<3.3 ? 1.5002+0.5015*(vdd-3) : 1.6507+0.5100*(vdd-3.3)}
.nodeset v(xdut.xs2.x1.xe3.p)={vdd<3.3 ? 0.7535+0.6051*(vdd-3) : 0.9350+0.6724*(vdd-3.3)}
.nodeset v(xdut.xs2.x1.xe4.g)={vdd<3.3 ? 1.0320+0.8319*(vdd-3) : 1.2816+0.9552*(vdd-3.3)}
.nodeset v(xdut.xs2.x1.xe4.m)={vdd<3.3 ? 1.5002+0.5013*(vdd-3) : 1.6506+0.5091*(vdd-3.3)}
.nodeset v(xdut.xs2.x1.xe4.q)={vdd<3.3 ? 1.5041+0.4980*(vdd-3) : 1.6535+0.5039*(vdd-3.3)}
.nodeset v(xdut.xs2.x1.n4)={vdd<3.3 ? 1.5002+0.5012*(vdd-3) : 1.6506+0.5081*(vdd-3.3)}
.nodeset v(xdut.xs2.x1.xe4.p)={vdd<3.3 ? 0.7535+0.6049*(vdd-3) : 0.9349+0.6708*(vdd-3.3)}
.nodeset v(xdut.xs2.x1.xe5.g)={vdd<3.3 ? 1.0320+0.8317*(vdd-3) : 1.2815+0.9533*(vdd-3.3)}
.nodeset v(xdut.xs2.x1.xe5.m)={vdd<3.3 ? 1.5002+0.5010*(vdd-3) : 1.6505+0.5072*(vdd-3.3)}
.nodeset v(xdut.xs2.x1.xe5.q)={vdd<3.3 ? 1.5040+0.4978*(vdd-3) : 1.6534+0.5020*(vdd-3.3)}
.nodeset v(xdut.xs2.x1.n5)={vdd<3.3 ? 1.5002+0.5009*(vdd-3) : 1.6504+0.5062*(vdd-3.3)}
.nodeset v(xdut.xs2.x1.xe5.p)={vdd<3.3 ? 0.7534+0.6047*(vdd-3) : 0.9348+0.6692*(vdd-3.3)}
.nodeset v(xdut.xs2.x1.xe6.g)={vdd<3.3 ? 1.0319+0.8314*(vdd-3) : 1.2813+0.9513*(vdd-3.3)}
.nodeset v(xdut.xs2.x1.xe6.m)={vdd<3.3 ? 1.5001+0.5008*(vdd-3) : 1.6504+0.5052*(vdd-3.3)}
.nodeset v(xdut.xs2.x1.xe6.q)={vdd<3.3 ? 1.5040+0.4975*(vdd-3) : 1.6532+0.5001*(vdd-3.3)}
.nodeset v(xdut.xs2.x1.n6)={vdd<3.3 ? 1.5001+0.5006*(vdd-3) : 1.6503+0.5042*(vdd-3.3)}
.nodeset v(xdut.xs2.x1.xe6.p)={vdd<3.3 ? 0.7534+0.6045*(vdd-3) : 0.9347+0.6676*(vdd-3.3)}
.nodeset v(xdut.xs2.x1.xe7.g)={vdd<3.3 ? 1.0319+0.8311*(vdd-3) : 1.2812+0.9493*(vdd-3.3)}
.nodeset v(xdut.xs2.x1.xe7.m)={vdd<3.3 ? 1.5001+0.5005*(vdd-3) : 1.6502+0.5032*(vdd-3.3)}
.nodeset v(xdut.xs2.x1.xe7.q)={vdd<3.3 ? 1.5040+0.4972*(vdd-3) : 1.6531+0.4980*(vdd-3.3)}
.nodeset v(xdut.xs2.x1.n7)={vdd<3.3 ? 1.5001+0.5004*(vdd-3) : 1.6502+0.5022*(vdd-3.3)}
.nodeset v(xdut.xs2.x1.xe7.p)={vdd<3.3 ? 0.7534+0.6042*(vdd-3) : 0.9346+0.6660*(vdd-3.3)}
.nodeset v(xdut.xs2.x1.xe8.g)={vdd<3.3 ? 1.0318+0.8308*(vdd-3) : 1.2811+0.9473*(vdd-3.3)}
.nodeset v(xdut.xs2.x1.xe8.m)={vdd<3.3 ? 1.5001+0.5002*(vdd-3) : 1.6501+0.5011*(vdd-3.3)}
.nodeset v(xdut.xs2.x1.xe8.q)={vdd<3.3 ? 1.5039+0.4969*(vdd-3) : 1.6530+0.4960*(vdd-3.3)}
.nodeset v(xdut.xs2.x1.xe8.p)={vdd<3.3 ? 0.7533+0.6040*(vdd-3) : 0.9345+0.6643*(vdd-3.3)}
.nodeset v(xdut.xs2.x1.rstb)={vdd<3.3 ? 3.0000+1.0000*(vdd-3) : 3.3000+1.0000*(vdd-3.3)}
.nodeset v(xdut.ib_buf)={vdd<3.3 ? 0.8329-0.1395*(vdd-3) : 0.7910-0.1408*(vdd-3.3)}
.nodeset v(xdut.xbuf.x1.tn)={vdd<3.3 ? 0.7079+0.5956*(vdd-3) : 0.8866+0.6521*(vdd-3.3)}
.nodeset v(xdut.xbuf.x1.m9)={vdd<3.3 ? 0.3332+0.1048*(vdd-3) : 0.3647+0.1718*(vdd-3.3)}
.nodeset v(xdut.xbuf.x1.m10)={vdd<3.3 ? 0.3333+0.1050*(vdd-3) : 0.3648+0.1724*(vdd-3.3)}
.nodeset v(xdut.xbuf.x1.vbp)={vdd<3.3 ? 2.0325+1.1493*(vdd-3) : 2.3773+1.1361*(vdd-3.3)}
.nodeset v(xdut.xbuf.x1.vabp)={vdd<3.3 ? 1.5907+1.5160*(vdd-3) : 2.0455+1.6373*(vdd-3.3)}
.nodeset v(xdut.xbuf.x1.vbpc)={vdd<3.3 ? 1.8636+1.0612*(vdd-3) : 2.1819+0.9854*(vdd-3.3)}
.nodeset v(xdut.xbuf.x1.tp)={vdd<3.3 ? 2.1571+0.2288*(vdd-3) : 2.2257+0.1704*(vdd-3.3)}
.nodeset v(xdut.xbuf.x1.vabn)={vdd<3.3 ? 1.4888-0.4577*(vdd-3) : 1.3515-0.5580*(vdd-3.3)}
.nodeset v(xdut.xbuf.x1.vbnc)={vdd<3.3 ? 1.0902-0.0674*(vdd-3) : 1.0700-0.0132*(vdd-3.3)}
.nodeset v(xdut.xbuf.x1.n5)={vdd<3.3 ? 2.7154+0.8636*(vdd-3) : 2.9745+0.7772*(vdd-3.3)}
.nodeset v(xdut.xbuf.x1.n6)={vdd<3.3 ? 2.7154+0.8634*(vdd-3) : 2.9744+0.7778*(vdd-3.3)}
.nodeset v(xdut.xbuf.x1.x)={vdd<3.3 ? 2.2853+1.2541*(vdd-3) : 2.6616+1.3150*(vdd-3.3)}
.nodeset v(xdut.xbuf.x1.pg)={vdd<3.3 ? 2.2960+1.2523*(vdd-3) : 2.6717+1.3183*(vdd-3.3)}
.nodeset v(xdut.xbuf.x1.y)={vdd<3.3 ? 0.6637-0.2000*(vdd-3) : 0.6037-0.2539*(vdd-3.3)}
.nodeset v(xdut.xbuf.x1.ng)={vdd<3.3 ? 0.6677-0.2002*(vdd-3) : 0.6076-0.2523*(vdd-3.3)}
.nodeset v(xdut.xbuf.x1.pb1)={vdd<3.3 ? 2.3200+1.2662*(vdd-3) : 2.6999+1.3331*(vdd-3.3)}
.nodeset v(xdut.xbuf.x1.nb3)={vdd<3.3 ? 0.6495-0.2087*(vdd-3) : 0.5869-0.2608*(vdd-3.3)}
.nodeset v(xdut.xbuf.x1.xcc1.1)={vdd<3.3 ? 2.7154+0.8634*(vdd-3) : 2.9744+0.7778*(vdd-3.3)}
.nodeset v(xdut.xbuf.x1.xcc2.1)={vdd<3.3 ? 0.3333+0.1050*(vdd-3) : 0.3648+0.1724*(vdd-3.3)}
.nodeset v(xdut.xbias.s1)={vdd<3.3 ? 2.7618+0.8887*(vdd-3) : 3.0285+0.8151*(vdd-3.3)}
.nodeset v(xdut.xbias.pg)={vdd<3.3 ? 2.1482+1.2034*(vdd-3) : 2.5093+1.2292*(vdd-3.3)}
.nodeset v(xdut.xbias.n1)={vdd<3.3 ? 0.9223-0.1060*(vdd-3) : 0.8905-0.0812*(vdd-3.3)}
.nodeset v(xdut.xbias.pc)={vdd<3.3 ? 1.7701+1.0345*(vdd-3) : 2.0804+0.9401*(vdd-3.3)}
.nodeset v(xdut.xbias.s2)={vdd<3.3 ? 2.7623+0.8894*(vdd-3) : 3.0291+0.8164*(vdd-3.3)}
.nodeset v(xdut.xbias.nr)={vdd<3.3 ? 0.1210+0.0469*(vdd-3) : 0.1350+0.0798*(vdd-3.3)}
.nodeset v(xdut.xbias.xr1.dt)={vdd<3.3 ? 0.0000+0.0000*(vdd-3) : 0.0000+0.0000*(vdd-3.3)}
.nodeset v(xdut.xbias.sa)={vdd<3.3 ? 2.5330+0.7082*(vdd-3) : 2.7455+0.6925*(vdd-3.3)}
.nodeset v(xdut.xbias.su)={vdd<3.3 ? 0.0038+0.0016*(vdd-3) : 0.0043+0.0005*(vdd-3.3)}
.nodeset v(xdut.xbias.s3)={vdd<3.3 ? 2.7618+0.8887*(vdd-3) : 3.0284+0.8151*(vdd-3.3)}
.nodeset v(xdut.xbias.db)={vdd<3.3 ? 2.7651+0.8858*(vdd-3) : 3.0308+0.8090*(vdd-3.3)}
.nodeset v(xdut.xbias.sum)={vdd<3.3 ? 2.7648+0.8858*(vdd-3) : 3.0305+0.8089*(vdd-3.3)}
