import os

# one BLAS thread for the tests and the tools they start, because the idle threads of a larger
# pool spin and cost CPU at every import of numpy and scipy and after every call
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
