The logs below this folder were written by hand in the form of signoff sim run folders, as the known answers of tests/test_figures.py.
