Channel insertion loss at 8 GHz, 50 ohm per line at both ends
.include $ROOT/spice/channel_long.sp
.include $ROOT/spice/channel_short.sp

* Long channel
vlp lsp 0 dc 0 ac 1
vln lsn 0 dc 0 ac 1 180
rlsp lsp lip 50
rlsn lsn lin 50
xlong lip lin lop lon channel_long
rlop lop 0 50
rlon lon 0 50
eld ld 0 lop lon 1

* Short channel
vsp ssp 0 dc 0 ac 1
vsn ssn 0 dc 0 ac 1 180
rssp ssp sip 50
rssn ssn sin 50
xshort sip sin sop son channel_short
rsop sop 0 50
rson son 0 50
esd sd 0 sop son 1

* A 2 V differential source into 100 ohm makes Sdd21 equal to v(ld) and v(sd).
.ac lin 160 100meg 16g
.save v(ld) v(sd)
.meas ac long_sdd21_db find vdb(ld) at=8g
.meas ac short_sdd21_db find vdb(sd) at=8g
.meas ac long_loss_db param='-long_sdd21_db'
.meas ac short_loss_db param='-short_sdd21_db'

.end
