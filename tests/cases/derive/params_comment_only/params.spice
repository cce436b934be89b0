* sizes: the sampling cap was CS_W=18 CS_L=18 (a note only; no such .param below)
.param CF_W=25 CF_L=25 CF_M=34
.param CI_W=20 CI_L=20 CI_M=4
