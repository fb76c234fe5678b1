* grovix_core: the drawn cell, bias generator and OTA
.subckt grovix_core inp inn out ibias en vdd vss
Xbias ibias en enb vbt vbp vcp vcn vdd vss grovix_bias
Xota inp inn out vbt vbp vcp vcn en enb vdd vss grovix_ota
.ends grovix_core
