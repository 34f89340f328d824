* osc, extracted by Magic
.subckt osc a b
.ends
