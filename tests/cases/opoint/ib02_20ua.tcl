# ib02_20ua: the paper's operating point with I_B02 at 20 uA instead of 19.6 uA.
kind   opoint
C      1pF
V_Href 0.7V
t_off  640ps
I_B01  94uA
I_B02  20uA
I_B03  227.3uA
