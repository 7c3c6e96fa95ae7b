.subckt fa_ab_array vrcp0 vrcp1 vrcp2 vrcp3 vrcp4 vrcp5 vrcp6 vrcp7 vavg isum
+ vbn_fa vbn_ab vcas vdda vss
* pair k: follower k (input vrcp_k, output on vavg, so vavg is the mean) and antibump k
* (v1 = vrcp_k, v2 = vavg, outer legs into isum, middle leg to vdda); drawn as the
* common-centroid array of the architecture (Revision 2, Drawn core), no wire loads here
xfa0 vrcp0 vavg vbn_fa vdda vss fa_ota
xab0 vrcp0 vavg isum vdda vbn_ab vcas vss antibump
xfa1 vrcp1 vavg vbn_fa vdda vss fa_ota
xab1 vrcp1 vavg isum vdda vbn_ab vcas vss antibump
xfa2 vrcp2 vavg vbn_fa vdda vss fa_ota
xab2 vrcp2 vavg isum vdda vbn_ab vcas vss antibump
xfa3 vrcp3 vavg vbn_fa vdda vss fa_ota
xab3 vrcp3 vavg isum vdda vbn_ab vcas vss antibump
xfa4 vrcp4 vavg vbn_fa vdda vss fa_ota
xab4 vrcp4 vavg isum vdda vbn_ab vcas vss antibump
xfa5 vrcp5 vavg vbn_fa vdda vss fa_ota
xab5 vrcp5 vavg isum vdda vbn_ab vcas vss antibump
xfa6 vrcp6 vavg vbn_fa vdda vss fa_ota
xab6 vrcp6 vavg isum vdda vbn_ab vcas vss antibump
xfa7 vrcp7 vavg vbn_fa vdda vss fa_ota
xab7 vrcp7 vavg isum vdda vbn_ab vcas vss antibump
.ends fa_ab_array
.include fa_ota.sp
.include antibump.sp
