* base.spice: binned model of the made-up transistor
.model test_fet_model.0 nmos level=1 vto=0.4
.model test_fet_model.1 nmos level=1 vto=0.4
