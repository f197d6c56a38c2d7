Design failures
===============

Each failure met while the design was built, with its cause and the fix that the design now carries.
