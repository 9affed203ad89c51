ota2_loop stand-in for tests/test_model_share.py
.include level.spice
x1 a 0 mid
x2 b 0 level
.end
