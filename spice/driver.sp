* SST driver of both pads: four data predrivers, one static predriver and the leg groups
.subckt tx_driver vdd vss sp sn pcode0 pcode1 pcode2 pcode3 pcode4 pcode5 pcode6
+ ncode0 ncode1 ncode2 ncode3 ncode4 ncode5 ncode6 txp txn

* data predrivers, both fed from the opposite rail so pull-up and pull-down edges match
xpup vdd vss sn
+ pcode0 pcode1 pcode2 pcode3 pcode4 pcode5 pcode6
+ pcode0 pcode1 pcode2 pcode3 pcode4 pcode5 pcode6
+ gpp0 gpp1 gpp2 gpp3 gpp4 gpp5 gpp6 predriver
xpdp vdd vss sn
+ ncode0 ncode1 ncode2 ncode3 ncode4 ncode5 ncode6
+ vdd vdd vdd vdd vdd vdd vdd
+ gnp0 gnp1 gnp2 gnp3 gnp4 gnp5 gnp6 predriver
xpun vdd vss sp
+ pcode0 pcode1 pcode2 pcode3 pcode4 pcode5 pcode6
+ pcode0 pcode1 pcode2 pcode3 pcode4 pcode5 pcode6
+ gpn0 gpn1 gpn2 gpn3 gpn4 gpn5 gpn6 predriver
xpdn vdd vss sp
+ ncode0 ncode1 ncode2 ncode3 ncode4 ncode5 ncode6
+ vdd vdd vdd vdd vdd vdd vdd
+ gnn0 gnn1 gnn2 gnn3 gnn4 gnn5 gnn6 predriver

* static complement of pcode for the shunt legs held high
xhold vdd vss vss
+ vss vss vss vss vss vss vss
+ pcode0 pcode1 pcode2 pcode3 pcode4 pcode5 pcode6
+ gph0 gph1 gph2 gph3 gph4 gph5 gph6 predriver

* txp legs: 8 data, 3 held high and 3 held low half-slices a unit, weighted by units (not m).
* The device of a held group that is never on keeps 1 fin, so it adds almost no junction.
xdtxp0 vdd vss gpp0 gnp0 txp sst_segment units=8
xhtxp0 vdd vss gph0 vss txp sst_segment units=3 down_fins=1
xltxp0 vdd vss vdd ncode0 txp sst_segment units=3 up_fins=1
xdtxp1 vdd vss gpp1 gnp1 txp sst_segment units=16
xhtxp1 vdd vss gph1 vss txp sst_segment units=6 down_fins=1
xltxp1 vdd vss vdd ncode1 txp sst_segment units=6 up_fins=1
xdtxp2 vdd vss gpp2 gnp2 txp sst_segment units=32
xhtxp2 vdd vss gph2 vss txp sst_segment units=12 down_fins=1
xltxp2 vdd vss vdd ncode2 txp sst_segment units=12 up_fins=1
xdtxp3 vdd vss gpp3 gnp3 txp sst_segment units=64
xhtxp3 vdd vss gph3 vss txp sst_segment units=24 down_fins=1
xltxp3 vdd vss vdd ncode3 txp sst_segment units=24 up_fins=1
xdtxp4 vdd vss gpp4 gnp4 txp sst_segment units=128
xhtxp4 vdd vss gph4 vss txp sst_segment units=48 down_fins=1
xltxp4 vdd vss vdd ncode4 txp sst_segment units=48 up_fins=1
xdtxp5 vdd vss gpp5 gnp5 txp sst_segment units=256
xhtxp5 vdd vss gph5 vss txp sst_segment units=96 down_fins=1
xltxp5 vdd vss vdd ncode5 txp sst_segment units=96 up_fins=1
xdtxp6 vdd vss gpp6 gnp6 txp sst_segment units=512
xhtxp6 vdd vss gph6 vss txp sst_segment units=192 down_fins=1
xltxp6 vdd vss vdd ncode6 txp sst_segment units=192 up_fins=1

* txn legs
xdtxn0 vdd vss gpn0 gnn0 txn sst_segment units=8
xhtxn0 vdd vss gph0 vss txn sst_segment units=3 down_fins=1
xltxn0 vdd vss vdd ncode0 txn sst_segment units=3 up_fins=1
xdtxn1 vdd vss gpn1 gnn1 txn sst_segment units=16
xhtxn1 vdd vss gph1 vss txn sst_segment units=6 down_fins=1
xltxn1 vdd vss vdd ncode1 txn sst_segment units=6 up_fins=1
xdtxn2 vdd vss gpn2 gnn2 txn sst_segment units=32
xhtxn2 vdd vss gph2 vss txn sst_segment units=12 down_fins=1
xltxn2 vdd vss vdd ncode2 txn sst_segment units=12 up_fins=1
xdtxn3 vdd vss gpn3 gnn3 txn sst_segment units=64
xhtxn3 vdd vss gph3 vss txn sst_segment units=24 down_fins=1
xltxn3 vdd vss vdd ncode3 txn sst_segment units=24 up_fins=1
xdtxn4 vdd vss gpn4 gnn4 txn sst_segment units=128
xhtxn4 vdd vss gph4 vss txn sst_segment units=48 down_fins=1
xltxn4 vdd vss vdd ncode4 txn sst_segment units=48 up_fins=1
xdtxn5 vdd vss gpn5 gnn5 txn sst_segment units=256
xhtxn5 vdd vss gph5 vss txn sst_segment units=96 down_fins=1
xltxn5 vdd vss vdd ncode5 txn sst_segment units=96 up_fins=1
xdtxn6 vdd vss gpn6 gnn6 txn sst_segment units=512
xhtxn6 vdd vss gph6 vss txn sst_segment units=192 down_fins=1
xltxn6 vdd vss vdd ncode6 txn sst_segment units=192 up_fins=1

.ends tx_driver
