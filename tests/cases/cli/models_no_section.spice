* A model file with no .lib section at all
.param nothing=0
