set ngbehavior=hs
