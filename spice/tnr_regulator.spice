.subckt tnr_regulator VIN VSS VOUT VREF STATE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 PGOOD READY
xbias VIN VSS ISB IAO IFS IBL VN ACT TAILREADY RUN ILIM ILC ILP tnr_bias
xmode VIN VSS STATE ACT ACTB VN SET tnr_mode

* standby regulator
xstandby_ota VIN VSS VREF FB PGS ISB ACTB tnr_standby_ota
xstandby_pass VIN VOUT PGS ACTB tnr_standby_pass

* active regulator
xactive_ota VIN VSS VREF FB OAS IAO ACT TAILREADY PRESET tnr_active_ota
xfollower VIN VSS OAS PGA VOUT IFS IBL ACT tnr_follower
xactive_pass VIN VOUT PGA ACT SNS tnr_active_pass
xlimit VIN VSS VOUT SNS OAS ILIM ILC ILP ACTB tnr_limit

* shared feedback
xdivider VOUT FB VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TAP tnr_divider

* status outputs
xstatus VIN VSS VOUT TAP VREF VN RUN STATE PRESET PGOOD READY SET tnr_status
.ends tnr_regulator
