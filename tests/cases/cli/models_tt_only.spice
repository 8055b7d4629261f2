* A model file with a tt section only, for fawave point --models at a corner of another process
.lib tt
.endl tt
