* ideal MiM pair: side A over side B by @VALUE@ % of their mean, 10 fF between the top plates
.subckt mimcap_w10_l10_u4 ta tb bot
Ca ta bot {800f * (1 + @VALUE@ / 200) - 10f}
Cb tb bot {800f * (1 - @VALUE@ / 200) - 10f}
Ctop ta tb 10f
.ends
