* grovix_core: the drawn cell, bias generator and OTA with its offset trim
.subckt grovix_core inp inn out ibias en trim0 trim1 trim2 trim3 trim4 trim5 trim6 vdd vss
Xbias ibias en enb vbt vbp vcp vcn vdd vss grovix_bias
Xota inp inn out trim0 trim1 trim2 trim3 trim4 trim5 trim6 vbt vbp vcp vcn en enb vdd vss grovix_ota
.ends grovix_core
