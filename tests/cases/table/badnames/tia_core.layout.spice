* x
