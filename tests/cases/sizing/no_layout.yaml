block: comparator
method: hand
devices:
  XB0: {w: 4, l: 2}
