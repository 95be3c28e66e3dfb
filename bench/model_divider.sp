* Colrail model: feedback divider alone (run by colrail.model_bench)

xdiv vout fb 0 colrail_divider

* FB feeds only the OTA's input gate, so it is left unloaded
Vout vout 0 1.3
