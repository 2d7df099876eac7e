* Bench references and bias
* The chip feeds the references through 50 Ohm with 10 pF at the pin, and
* IBIAS from a 10 uA source on VDD with 10 MOhm across it. Every net is the
* bench's own: vdd, vrefp, vrefn, vcm and ibias.
IBIAS vdd ibias 10u
RBIAS vdd ibias 10meg
VREFP refp_src 0 1.1
RREFP refp_src vrefp 50
CREFP vrefp 0 10p
VREFN refn_src 0 dc 0.3 ac 0
RREFN refn_src vrefn 50
CREFN vrefn 0 10p
VVCM vcm_src 0 0.7
RVCM vcm_src vcm 50
CVCM vcm 0 10p
