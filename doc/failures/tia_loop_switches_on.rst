Differential TIA loop without a unity crossing
==============================================

With the switches of phases 0 and 2 held on, bb_ip and bb_in are joined through the common switch node (about 2 x 7 ohm at tt). The differential feedback factor drops to about 7/800, and the differential loop gain peaks at -2.3 dB at tt. A phase margin does not exist in that state, and the bench would fail by its own rule.

tia_loop reads pm_dm_deg and pm_cm_deg with every switch off, where the baseband source impedance and so the loop gain are highest. The state with phases 0 and 2 on is still run and reported as pm_cm_on_deg and tdm_on_db.
