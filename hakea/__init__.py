"""hakea-dpll: bench scripts, measurements and the loop model."""
