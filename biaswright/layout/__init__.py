"""Layout generators of bias-wright."""
