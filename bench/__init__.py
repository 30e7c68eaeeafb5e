import model as _one_blas_thread  # noqa: F401  (the model package sets one BLAS thread before numpy loads)
