channel bench: differential loss, far-end crosstalk and pad capacitance
.include ../channel/channel.sp

* every end of every pair sees 50 ohm to ground, the near ends through the source
.subckt lane_ports s1p s1n svp svn s2p s2n f1p f1n fvp fvn f2p f2n
Xchannel n1p n1n nvp nvn n2p n2n f1p f1n fvp fvn f2p f2n 0 chan_lane
R1p s1p n1p 50
R1n s1n n1n 50
Rvp svp nvp 50
Rvn svn nvn 50
R2p s2p n2p 50
R2n s2n n2n 50
Rf1p f1p 0 50
Rf1n f1n 0 50
Rfvp fvp 0 50
Rfvn fvn 0 50
Rf2p f2p 0 50
Rf2n f2n 0 50
.ends

* victim driven
Vthroughp throughp 0 dc 0 ac 0.5
Vthroughn throughn 0 dc 0 ac 0.5 180
Xthrough 0 0 throughp throughn 0 0 through_1p through_1n through_p through_n through_2p through_2n lane_ports

* first neighbour driven
Vnear1p near1p 0 dc 0 ac 0.5
Vnear1n near1n 0 dc 0 ac 0.5 180
Xnear1 near1p near1n 0 0 0 0 fext1_1p fext1_1n fext1_p fext1_n fext1_2p fext1_2n lane_ports

* second neighbour driven
Vnear2p near2p 0 dc 0 ac 0.5
Vnear2n near2n 0 dc 0 ac 0.5 180
Xnear2 0 0 0 0 near2p near2n fext2_1p fext2_1n fext2_p fext2_n fext2_2p fext2_2n lane_ports

* pads, each held at vdd by its own source
Vsupply supply 0 {vdd}
Xtx txp txn supply 0 tx_term
Xrx rxp rxn supply 0 rx_term
Vtxp txp 0 dc {vdd} ac 1
Vtxn txn 0 dc {vdd} ac 1
Vrxp rxp 0 dc {vdd} ac 1
Vrxn rxn 0 dc {vdd} ac 1

* the lines couple only to adjacent conductors, so the note on missing couplings is turned off
.option indverbosity=1

.control
ac lin 1 12.5g 12.5g
let loss_db = -db(2*(v(through_p)-v(through_n)))
let fext1_db = db(2*(v(fext1_p)-v(fext1_n)))
let fext2_db = db(2*(v(fext2_p)-v(fext2_n)))
if fext1_db > fext2_db
  let fext_db = fext1_db
else
  let fext_db = fext2_db
end
print loss_db
print fext_db

* the source current flows into its own plus node, so the pad takes -i
ac lin 1 1g 1g
let scale = 1e15/(2*pi*real(frequency))
let cap_txp = imag(-i(vtxp))*scale
let cap_txn = imag(-i(vtxn))*scale
let cap_rxp = imag(-i(vrxp))*scale
let cap_rxn = imag(-i(vrxn))*scale
let pad_cap_ff = cap_txp
if cap_txn < pad_cap_ff
  let pad_cap_ff = cap_txn
end
if cap_rxp < pad_cap_ff
  let pad_cap_ff = cap_rxp
end
if cap_rxn < pad_cap_ff
  let pad_cap_ff = cap_rxn
end
print pad_cap_ff
.endc

.end
