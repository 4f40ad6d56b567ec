* pushing test case: the two lines pushing.py reads from a tune deck
.param vdd=1.32
