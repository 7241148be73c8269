Design notes
============

Each failure met while designing is kept here with its symptom, its cause and its fix.
