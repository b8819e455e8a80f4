.subckt sietempmonitor vdd vss vout en trim4 trim3 trim2 trim1 trim0

* REFERENCE
xbias vdd vss en nbias pbias pcas en_b tsm_bias

* PTAT CORE LOOP
xptat vdd vss pbias pgate pcas ea nb eb base copy tsm_ptat
xcore ea eb base nb ea dp dn tail vss tsm_core
xamp vdd vss en nbias dp dn tail pgate tsm_amp

* STRING AND TRIM
xmirror vdd vss copy trim4 trim3 trim2 trim1 trim0 vtap tsm_mirror

* OUTPUT
xfollower vdd vss en_b nbias pbias vtap vout vout tsm_follower

.ends sietempmonitor
