# Divider resting in its common-mode state

In the first full-swing run both I outputs stayed high and both Q outputs stayed low, and the divider never toggled. The deck was exactly symmetric, so the operating point had no differential signal and nothing in the simulation could break the symmetry. With both Q outputs low, the I latch's input pair is cut off and cannot pull I or Ib down.

The benches now start from an unbalanced initial condition (I and Q high, Ib and Qb low). The divider then divides, and the held-clock check shows whether that kick dies out.
