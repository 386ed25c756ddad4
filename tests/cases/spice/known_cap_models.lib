* known_cap_models.lib   empty model library for the charge-method test
.lib tt
.endl tt
