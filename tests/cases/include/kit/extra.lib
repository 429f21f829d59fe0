* a section reached by .lib from section a
.lib tail
.param tail_only = 5
.model spare nmos level=1
.endl tail
.lib other
.param other_only = 6
.endl other
