* run at tt
* integ1, extracted by the project
* integ1
.subckt integ1 a b
.ends
