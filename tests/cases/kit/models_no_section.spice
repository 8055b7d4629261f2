* Model file with its sections lost: includes only
.include continuous/parameters_fet_tt.spice
.include continuous/models_fet.spice
