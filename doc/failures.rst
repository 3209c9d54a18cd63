Design failures
===============

Each entry is a failure met while the channel was designed, with its cause
and the fix. Entries that record an attempt at a row that is still missed say
so and give the best figure of that attempt.
