this is not a model deck
.model nokit nmos level=99 (
