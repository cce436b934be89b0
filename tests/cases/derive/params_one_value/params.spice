* one .param value for the sampling cap (CS_W); CS_L=18 named in this comment only
.param CS_W=18
.param CI_W=20 CI_L=20 CI_M=4
