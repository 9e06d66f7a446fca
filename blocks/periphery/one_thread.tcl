# Global placement of a few dozen cells runs ~1000x slower with several threads (measured:
# 85 s on 8 threads, 0.03 s on 1): place on one thread.
set_thread_count 1
