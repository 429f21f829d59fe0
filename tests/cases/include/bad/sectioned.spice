.lib inner
.param y=1
.endl inner
