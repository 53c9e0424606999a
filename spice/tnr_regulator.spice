.subckt tnr_regulator VIN VSS VOUT VREF STATE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
xbias VIN VSS ISB IAO IFS IBL VN ACT TAILREADY RUN tnr_bias
* SET joins VIN by a wire until the PGOOD cell drives it
xmode VIN VSS STATE ACT ACTB VN VIN tnr_mode

* standby regulator
xstandby_ota VIN VSS VREF FB PGS ISB ACTB tnr_standby_ota
xstandby_pass VIN VOUT PGS ACTB tnr_standby_pass

* active regulator
xactive_ota VIN VSS VREF FB OAS IAO ACT TAILREADY PRESET tnr_active_ota
xfollower VIN VSS OAS PGA VOUT IFS IBL ACT tnr_follower
xactive_pass VIN VOUT PGA ACT tnr_active_pass

* shared feedback
xdivider VOUT FB VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 tnr_divider
.ends tnr_regulator
