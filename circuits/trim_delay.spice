.subckt trim_delay IN OUT TRIM0 TRIM1 TRIM2 VDDP VSS
.ends trim_delay
