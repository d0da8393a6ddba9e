* Signoff header stand-in: signoff_context only requires that the file exists
